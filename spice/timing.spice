* timing: input registers and self-timed cycle sequencer
.include dff.spice

.subckt timing CLK WE RF A3 A2 A1 A0 AREG3 AREG2 AREG1 AREG0 PRE_N PD EQ SAE ISO REN RWW RWLEN WWLEN WBEN WBSEL QLE VDD VSS

* input registers
XREGWE CLK WE we_q VDD VSS dff
XREGRF CLK RF rf_q VDD VSS dff
XREGA3 CLK A3 AREG3 VDD VSS dff
XREGA2 CLK A2 AREG2 VDD VSS dff
XREGA1 CLK A1 AREG1 VDD VSS dff
XREGA0 CLK A0 AREG0 VDD VSS dff

* set window
* the start latches sample WE directly in this window rather than wait for we_q, because the
* register clock-to-Q plus a 150 fF driver would put PRE_N near 0.4 ns. WE must therefore be held
* for about 0.2 ns after the CLK edge at ss
XMPLATE clk_late CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMNLATE clk_late CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel keeps the window open about 0.2 ns
XMPWEIN we_n WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNWEIN we_n WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* read start latch
XMNRDSET1 precharge CLK rd_set1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ pulls precharge low inside the window
XMNRDSET2 rd_set1 clk_late rd_set2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ pulls precharge low inside the window
XMNRDSET3 rd_set2 we_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ pulls precharge low inside the window
XMNRDHOLD precharge read_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds precharge low for the cycle
XMPRDSET1 precharge CLK rd_hold VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ restores precharge quickly at the end
XMPRDSET2 precharge clk_late rd_hold VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ restores precharge quickly at the end
XMPRDSET3 precharge we_n rd_hold VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ restores precharge quickly at the end
XMPRDHOLD rd_hold read_run VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ restores precharge quickly at the end
XMPRDRUN1 rdrun_stack precharge VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ series pair closes the latch inside the window
XMPRDRUN2 read_run done rdrun_stack VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ series pair closes the latch inside the window
XMNRDRUN1 read_run precharge VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ ends the cycle quickly
XMNRDRUN2 read_run done VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ ends the cycle quickly

* write start latch
* the write chain also runs in reads, with WBEN and WWLEN gated off, because its last stage ends every cycle
XMNWRSET1 write1 CLK wr_set1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls write1 low inside the window
XMNWRSET2 wr_set1 clk_late wr_set2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls write1 low inside the window
XMNWRSET3 wr_set2 WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls write1 low inside the window
XMNWRHOLD write1 write_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds write1 low for the cycle
XMNWRREAD1 write1 read12 wr_read_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ starts the write chain in reads
XMNWRREAD2 wr_read_stack read_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ starts the write chain in reads
XMPWRSET1 write1 CLK wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRSET2 write1 clk_late wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRSET3 write1 WE wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRHOLD wr_hold write_run wr_pstack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRREAD1 wr_pstack read12 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRREAD2 wr_pstack read_run VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRRUN1 wrrun_stack write1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair closes the latch inside the window
XMPWRRUN2 write_run done wrrun_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair closes the latch inside the window
XMNWRRUN1 write_run write1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to the series pair
XMNWRRUN2 write_run done VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to the series pair

* precharge and replica write
XMPPRE PRE_N precharge VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66 $ drives 150 fF
XMNPRE PRE_N precharge VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ drives 150 fF
XMPRWW1 rww_n read_run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPRWW2 rww_n read7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMNRWW1 rww_n read_run rww_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width delays RWW to 0.3 ns
XMNRWW2 rww_stack read7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width delays RWW to 0.3 ns
XMPRWW RWW rww_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
XMNRWW RWW rww_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives 10 fF

* read chain
XMPREAD1 read1 read_run VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNREAD1 read1 read_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down sets REN rise
XMPREAD2 read2 read1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the REN gate
XMNREAD2 read2 read1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet
XMPREAD3 read3 read2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNREAD3 read3 read2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.39 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets PD rise
XMPREAD4 read4 read3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the PD gate
XMNREAD4 read4 read3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide to reset the long gate below
XMPREAD5 read5 read4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNREAD5 read5 read4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets PD fall and the SAE start
XMPREAD6 read6 read5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.85 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets RWW fall
XMNREAD6 read6 read5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset
XMCAPREAD6 VSS read6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load absorbs the channel charge of the stage above
XMPREAD7 read7 read6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNREAD7 read7 read6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ low threshold on the slow rise above
XMPREAD8 read8 read7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.6 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ channel length sets EQ fall after RWW fall
XMNREAD8 read8 read7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ channel length sets EQ fall after RWW fall
XMPREAD9 read9 read8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNREAD9 read9 read8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets ISO fall
XMCAPREAD9 VDD read9 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load absorbs the channel charge of the stage above
XMPREAD10 read10 read9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNREAD10 read10 read9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ wide to reset the long gate below
XMPREAD11 read11 read10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNREAD11 read11 read10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.98 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets REN fall
XMCAPREAD11 VDD read11 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load absorbs the channel charge of the stage above
XMPREAD12 read12 read11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNREAD12 read12 read11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ wide to reset the long gate below
XMPREAD13 read13 read12 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNREAD13 read13 read12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets QLE fall
XMCAPREAD13 VDD read13 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load absorbs the channel charge of the stage above

* read outputs
XMPREN1 ren_n read2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the REN drivers
XMPREN2 ren_n read11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the REN drivers
XMNREN1 ren_n read2 ren_stack VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ series pair drives the REN drivers
XMNREN2 ren_stack read11 VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ series pair drives the REN drivers
XMPREN REN ren_n VDD VDD sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74 $ drives 250 fF
XMNREN REN ren_n VSS VSS sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66 $ drives 250 fF
XMPRWLEN RWLEN ren_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
XMNRWLEN RWLEN ren_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives 10 fF
XMPPD1 pd_n read4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the PD driver
XMPPD2 pd_n read5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the PD driver
XMNPD1 pd_n read4 pd_stack VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair drives the PD driver
XMNPD2 pd_stack read5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair drives the PD driver
XMPPD PD pd_n VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ drives 100 fF
XMNPD PD pd_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ drives 100 fF
XMPSAE SAE read5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58 $ sets the SAE slope, about 0.3 V/ns into 80 fF
XMNSAE SAE read5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fast SAE fall
XMPEQ EQ read8 VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ drives 100 fF
XMNEQ EQ read8 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ drives 100 fF
XMPISO ISO read10 VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ drives 100 fF
XMNISO ISO read10 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ drives 100 fF
XMPQLE1 qle_n read12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n with the series pair
XMPQLE2 qle_n read13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n with the series pair
XMNQLE1 qle_n read12 qle_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
XMNQLE2 qle_stack read13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
XMPQLE QLE qle_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ drives 60 fF
XMNQLE QLE qle_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives 60 fF
XMPSEL1 wbsel_n rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n with the series pair
XMPSEL2 wbsel_n read12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n with the series pair
XMNSEL1 wbsel_n rf_q sel_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
XMNSEL2 sel_stack read12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
XMPSEL WBSEL wbsel_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ drives 60 fF
XMNSEL WBSEL wbsel_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives 60 fF

* write chain
XMPWRITE2 write2 write1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.24 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets WBEN rise
XMNWRITE2 write2 write1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset
XMPWRITE3 write3 write2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNWRITE3 write3 write2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets WWLEN rise
XMPWRITE4 write4 write3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNWRITE4 write4 write3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ wide to reset the long gate below
XMPWRITE5 write5 write4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNWRITE5 write5 write4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets WWLEN fall
XMCAPWRITE5 VDD write5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load absorbs the channel charge of the stage above
XMPWRITE6 write6 write5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNWRITE6 write6 write5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ wide to reset the long gate below
XMPWRITE7 write7 write6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNWRITE7 write7 write6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.11 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets WBEN fall
XMCAPWRITE7 VDD write7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load absorbs the channel charge of the stage above
XMPDONE done write7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.21 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the end of the cycle
XMNDONE done write7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset

* write outputs
XMNWBE1 wben_n write2 wbe_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series drive the WBEN driver
XMNWBE2 wbe_stack1 write7 wbe_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series drive the WBEN driver
XMNWBE3 wbe_stack2 we_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series drive the WBEN driver
XMNWBE4 wbe_stack2 rf_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series drive the WBEN driver
XMPWBE1 wben_n write2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the WBEN driver
XMPWBE2 wben_n write7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the WBEN driver
XMPWBE3 wben_n we_q wbe_pstack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ mode pair, static during the edges
XMPWBE4 wbe_pstack rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ mode pair, static during the edges
XMPWBEN WBEN wben_n VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ drives 60 fF
XMNWBEN WBEN wben_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ drives 60 fF
XMNWWL1 wwlen_n write4 wwl_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series drive a small inverter
XMNWWL2 wwl_stack1 write5 wwl_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series drive a small inverter
XMNWWL3 wwl_stack2 we_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series drive a small inverter
XMNWWL4 wwl_stack2 rf_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series drive a small inverter
XMPWWL1 wwlen_n write4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum 2:1 p/n
XMPWWL2 wwlen_n write5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum 2:1 p/n
XMPWWL3 wwlen_n we_q wwl_pstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mode pair, static during the edges
XMPWWL4 wwl_pstack rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mode pair, static during the edges
XMPWWLEN WWLEN wwlen_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
XMNWWLEN WWLEN wwlen_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives 10 fF
.ends timing
