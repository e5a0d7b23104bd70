* latch sense amplifier with column path, equalizer, ramped tail and output latch
.subckt sense_amp BL BLR PD EQ SAE ISO QLE Q VBREF VDD VSS

* column path
XMI1 BL ISO X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low on-resistance so the bitline follows the latch node
XMI2 BLR ISO XB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the data side
XMI3 BL ISOB X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ passes the levels above VDD - Vtn that the nfet cuts off
XMI4 BLR ISOB XB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the data side
XMI5 ISOB ISO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local inverter, minimum
XMI6 ISOB ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* cross-coupled inverters
XMN1 X XB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for headroom at 1.62 V 0 C, w/l 4 on 1 um2 for offset
XMN2 XB X TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched pair
XMP1 X XB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries tail, cell and reference current; 6 um2 holds its share of the offset current under a sixth of the window at 0 C, w/l 24 keeps the common mode within reach of the lvt pair
XMP2 XB X VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched pair

* ramped tail, a current source of four dac units behind the SAE switch
XMT TAIL SAE TS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, so the SAE ramp drives little gate
XMTC TS VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four dac units of 0.42/1, 0.6 of the replica current, so the latch bias and its offset current follow the cell current over corners

* regeneration tail, on once QLE opens
* the four-unit tail carries about 1 uA at 1.62 V and 0 C, which took 3.5 ns to pull the falling node
* down; this device finishes the decision that the biased latch has made
XMTQ TAIL QLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls TAIL to VSS within 0.1 ns at ss 0 C

* tail reset
* the precharged latch leaves TAIL near VDD - Vtn, which the weak tail would take nanoseconds to pull down
XMTR TAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, empties 20 fF of TAIL within the PD pulse

* minimal equalizer
* a lone nfet is cut off by body effect when the common mode sits near 1 V at 1.62 V and 0 C
XMEQ X EQ XB VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ smallest lvt device that holds the biased latch with a 5 uA cell at 0 C (0.42 let it split by 0.1 V)
XMEQP X EQB XB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the nfet, conducts where it runs out of overdrive
XMEI1 EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local inverter, minimum
XMEI2 EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* common-mode pre-discharge to a diode level
* on the bitline side, because the column path is off while the bitline sits above the latch node
XMD1 BL PD PDN VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ takes 40 fF of bitline and node down by 1 V within the 0.5 ns pulse
XMD2 BLR PD PDN VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches the data side
XMDD PDN PDN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt diode stops the discharge near 0.6 V, under the trip level, where the pfet pair pulls up fast

* sense outputs, equal load on both nodes
* footed by ISOB, so the inverters draw no crowbar current while the latch sits at its trip point
XMPO1 SO X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on the latch node
XMNO1 SO X NF1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMNF1 NF1 ISOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum foot, on once the column path is open
XMPO2 SOB XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy load, balances the pair
XMNO2 SOB XB NF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy load
XMNF2 NF2 ISOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy foot

* output latch, transparent while QLE is high
XMPL0 QLEB QLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMNL0 QLEB QLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMNL1 SO QLE LN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XMPL1 SO QLEB LN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XMPL2 LQB LN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMNL2 LQB LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMPL3 LF LQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMNL3 LF LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMNL4 LF QLEB LN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, closed while QLE is low
XMPL4 LF QLE LN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate

* q buffer
XMPQ Q LQB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the pin load and the write driver
XMNQ Q LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet
.ends sense_amp
