* shared reference column, replica gain cell and reference mirror master
.subckt ref_column RWW REN VBREF VDD VSS

* replica bitline write, delayed
XMWI1 RWB1 RWW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage, sets the 0.3 ns reset before the replica is written
XMWI2 RWB1 RWW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage
XMWI3 RWBL RWB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ full rail onto the replica write bitline
XMWI4 RWBL RWB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* replica gain cell
XMW RSN RWW RWBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the cell, so the replica sees the same threshold and turn-off step
XMS RMID RSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as the cell
XMR RPD REND RMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the cell
C_RBL RPD VSS 10f $ wire estimate, replica bitline

* replica read enable, later than the sample switch
XMRD1 RENB1 REN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMRD2 RENB1 REN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMRD3 REN2 RENB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage, holds the replica current until the switch is open
XMRD4 REN2 RENB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage
XMRD5 RENB3 REN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage
XMRD6 RENB3 REN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage
XMRD7 REND RENB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMRD8 REND RENB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* pfet mirror, 1:4
XMP1 RPD RPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode sits near 0.9 V, the data bitline's level while it is sensed
XMP2 VBL RPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four matched outputs charge VBREF four times faster after power-up
XMP3 VBL RPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched output
XMP4 VBL RPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched output
XMP5 VBL RPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched output

* nfet diode
XMD00 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 24 devices of four dac units, so a leg carries 1/24 of the replica current
XMD01 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD02 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD03 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD04 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD05 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD06 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD07 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD08 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD09 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD10 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD11 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD12 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD13 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD14 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD15 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD16 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD17 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD18 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD19 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD20 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD21 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD22 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
XMD23 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units

* sample switch, closed while REN is high and RWW is low
XMSA1 SAMPN RENB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor2, minimum
XMSA2 SAMP RWW SAMPN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor2, minimum
XMSA3 SAMP RENB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor2, minimum
XMSA4 SAMP RWW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor2, minimum
XMSA5 SAMPB SAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMSA6 SAMPB SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMSW1 VBL SAMP VBREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge injection, settles VBREF within the 3 ns sample (l 0.5 did not)
XMSW2 VBL SAMPB VBREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ complementary, cancels most of the injection

* hold capacitor
XCH VBREF VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF beside 0.5 pF of leg gates, small so a few reads charge it after power-up
.ends ref_column
