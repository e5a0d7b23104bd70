* timing: input registers and self-timed cycle sequencer
.include dff.spice

.subckt timing CLK WE RF A3 A2 A1 A0 AREG3 AREG2 AREG1 AREG0 PRE_N PD EQ SAE ISO REN RWW RWLEN WWLEN WBEN WBSEL QLE WCLK VDD VSS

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

* gated write clock
* a latch on WE, transparent while CLK is low, and an AND with CLK, so WCLK pulses only in write cycles
XMPGCK gate_clk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ closes the WE latch ahead of the faster write clock; at 0.84 the copy in input_setup_hold and the block parted at ff and 70 C where WE fell 0.1 ns after CLK
XMNGCK gate_clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet
XMNGIN we_n gate_clk_n gate_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate, open while CLK is low
XMPGIN we_n CLK gate_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XMPGEN gate_en gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ forward inverter
XMNGEN gate_en gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPGKP gate_fb gate_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper so the input gate overrides it
XMNGKP gate_fb gate_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMNGFB gate_fb CLK gate_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, closed while CLK is low
XMPGFB gate_fb gate_clk_n gate_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate
XMPGNA wclk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ nand2, sized with the driver for the column registers' hold
XMPGNB wclk_n gate_en VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ nand2
XMNGNA wclk_n CLK gate_stack VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ nand2, two in series
XMNGNB gate_stack gate_en VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ nand2, two in series
XMPWCLK WCLK wclk_n VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ drives 16 register clocks and 62 fF of drawn wire; at w 2.52 WCLK rose 0.39 ns after CLK at ss and 0 C, and with mismatch a column register took D changed 0.5 ns after the edge
XMNWCLK WCLK wclk_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ half the pfet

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
* in a refresh the write chain starts when QLE opens
XMNWRSET1 write1 CLK wr_set1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls write1 low inside the window
XMNWRSET2 wr_set1 clk_late wr_set2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls write1 low inside the window
XMNWRSET3 wr_set2 WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls write1 low inside the window
XMNWRHOLD write1 write_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds write1 low for the cycle
XMNWRREAD1 write1 qle3 wr_read_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series start the write chain in a refresh
XMNWRREAD2 wr_read_stack read_run wr_refresh_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series
XMNWRREAD3 wr_refresh_stack rf_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series
XMPWRSET1 write1 CLK wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRSET2 write1 clk_late wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRSET3 write1 WE wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRHOLD wr_hold write_run wr_pstack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRREAD1 wr_pstack qle3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRREAD2 wr_pstack read_run VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
XMPWRREAD3 wr_pstack rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three groups in series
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
XMNREAD1 read1 read_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ weak pull-down sets REN rise
XMPREAD2 read2 read1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the REN gate
XMNREAD2 read2 read1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet
XMPREAD3 read3 read2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNREAD3 read3 read2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets PD rise
XMPREAD4 read4 read3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the PD gate
XMNREAD4 read4 read3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide to reset the long gate below
XMPREAD5 read5 read4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNREAD5 read5 read4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets PD fall and the SAE start
XMPREAD6 read6 read5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the SAE start node
XMNREAD6 read6 read5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPREAD6A read6a read6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNREAD6A read6a read6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPREAD6B read6b read6a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.26 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ channel length with the load below sets RWW fall, 1.9 ns after PD falls
XMNREAD6B read6b read6a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, fast reset
XMCREAD6B VSS read6b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, sized with the channel above for the least charge at this delay
XMPREAD7 read7 read6b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNREAD7 read7 read6b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ low threshold on the slow rise above
XMPREAD8 read8 read7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.78 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ channel length sets EQ fall after RWW fall
XMNREAD8 read8 read7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ channel length sets EQ fall after RWW fall

* column path and read enable end
* both follow the EQ net itself, so they keep their place behind EQ at every corner
XMPISO1 iso1 EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.27 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ channel length sets ISO fall about 0.4 ns after EQ fall
XMNISO1 iso1 EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, fast reset
XMPISO2 iso2 iso1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNISO2 iso2 iso1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPISO3 iso3 iso2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the ISO driver
XMNISO3 iso3 iso2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ half the pfet
XMPREND ren_d iso3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNREND ren_d iso3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* output latch pulse
XMPQLE1 qle1 ren_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ channel length with the load below sets QLE rise about 2 ns after EQ fall at tt and 3.3 ns at ss 0 C, once the biased latch has split; QLE also switches on the regeneration tail
XMNQLE1 qle1 ren_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, fast reset
XMCQLE1 VSS qle1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.8 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ gate load, sized with the channel above for the least charge at this delay
XMPQLE2 qle2 qle1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNQLE2 qle2 qle1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPQLE3 qle3 qle2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNQLE3 qle3 qle2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPQLE4 qle4 qle3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNQLE4 qle4 qle3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPQLE5 qle5 qle4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ channel length sets the 1.3 ns QLE pulse, which outlasts the WWLEN rise of a refresh
XMNQLE5 qle5 qle4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, fast reset
XMPQLE6 qle6 qle5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the edge
XMNQLE6 qle6 qle5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* read outputs
XMPREN1 ren_n read2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2
XMPREN2 ren_n iso2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ nand2, wide so REN falls just behind ISO
XMNREN1 ren_n read2 ren_stack VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ nand2, two in series
XMNREN2 ren_stack iso2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ nand2, two in series
XMPREN REN ren_n VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ drives 16 dacs, the reference column and 30 fF of wire, about 80 fF
XMNREN REN ren_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ half the pfet
XMPRWLEN RWLEN ren_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives four predecode gates, about 15 fF, a little slower than REN
XMNRWLEN RWLEN ren_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ channel length puts the RWLEN fall just behind REN
XMPPD1 pd_n read4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the PD driver
XMPPD2 pd_n read5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the PD driver
XMNPD1 pd_n read4 pd_stack VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair drives the PD driver
XMNPD2 pd_stack read5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair drives the PD driver
XMPPD PD pd_n VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ drives 16 drawn columns, about 150 fF; at w 4.2 a bitline that rested 25 us ended the pulse 100 mV above one read back-to-back at ss and 0 C
XMNPD PD pd_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ half the pfet
XMPSAE SAE read5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the SAE slope into the 16 drawn columns; at w 0.5 the tail reached its current only as EQ fell at fs and 0 C
XMNSAE SAE read5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fast SAE fall
XMPEQ EQ read8 VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ drives 100 fF
XMNEQ EQ read8 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ drives 100 fF
XMPISO ISO iso3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ drives 16 column paths and 25 fF of wire, about 80 fF
XMNISO ISO iso3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ half the pfet
XMPQLEA qle_n qle3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2
XMPQLEB qle_n qle6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2
XMNQLEA qle_n qle3 qle_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2, two in series
XMNQLEB qle_stack qle6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2, two in series
XMPQLE QLE qle_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ drives 16 output latches and 25 fF of wire, about 60 fF
XMNQLE QLE qle_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ half the pfet
XMPSEL1 wbsel_n rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2
XMPSEL2 wbsel_n qle3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2
XMNSEL1 wbsel_n rf_q sel_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2, two in series
XMNSEL2 sel_stack qle3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand2, two in series
XMPSEL WBSEL wbsel_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ drives 16 write-driver selects and 25 fF of wire, about 90 fF
XMNSEL WBSEL wbsel_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ half the pfet

* write chain
XMPWRITE2 write2 write1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.24 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets WBEN rise
XMNWRITE2 write2 write1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset
XMPWRITE3 write3 write2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide for a fast reset
XMNWRITE3 write3 write2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets WWLEN rise
XMPWRITE4 write4 write3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ channel length sets WWLEN rise with the stage above
XMNWRITE4 write4 write3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPWRA write_a write4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNWRA write_a write4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPWRB write_b write_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.95 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ channel length with the load below sets the 2.6 ns WWLEN pulse
XMNWRB write_b write_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, fast reset
XMCWRB VSS write_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, sized with the channel above for the least charge at this delay
XMPWRITE5 write5 write_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNWRITE5 write5 write_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPWRITE6 write6 write5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNWRITE6 write6 write5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPWRC write_c write6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNWRC write_c write6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMPWRD write_d write_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ channel length with the load below holds WBEN 0.9 ns past the WWLEN fall
XMNWRD write_d write_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, fast reset
XMCWRD VSS write_d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, sized with the channel above for the least charge at this delay
XMPWRITE7 write7 write_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 p/n
XMNWRITE7 write7 write_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* end of the cycle
* a read ends when QLE closes, a refresh or a write when the write chain has run
XMNDONE1 done write7 done_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the reset edge is not critical
XMNDONE2 done_stack qle6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMNDONE3 done_stack rf_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMPDONE1 done write7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ends the cycle
XMPDONE2 done qle6 done_pstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series end a read
XMPDONE3 done_pstack rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series end a read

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
