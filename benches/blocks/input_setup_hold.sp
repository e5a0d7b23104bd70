* setup and hold of WE, RF and A, captured by the timing block's registers and start latches at the rising CLK edge

VDD vdd 0 {vdd}

* Input stage of the timing block. Its registers, start latches and write clock gate are copied from the block with the
* gates they drive, and must be kept in step with it. The self-timed sequence is left out, its nets rest at their idle
* levels, and a low pulse on write7 ends each cycle through the block's own done gate, so a cycle takes 3 ns.
.subckt timing_inputs CLK WE RF A3 A2 A1 A0 AREG3 AREG2 AREG1 AREG0 PRE_N WCLK READ7 QLE3 QLE6 WRITE4 WRITE5 WRITE7 VDD VSS

* input registers
XREGWE CLK WE we_q VDD VSS dff
XREGRF CLK RF rf_q VDD VSS dff
XREGA3 CLK A3 AREG3 VDD VSS dff
XREGA2 CLK A2 AREG2 VDD VSS dff
XREGA1 CLK A1 AREG1 VDD VSS dff
XREGA0 CLK A0 AREG0 VDD VSS dff

* set window
XMPLATE clk_late CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNLATE clk_late CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWEIN we_n WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWEIN we_n WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gated write clock
XMPGCK gate_clk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNGCK gate_clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNGIN we_n gate_clk_n gate_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGIN we_n CLK gate_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGEN gate_en gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNGEN gate_en gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGKP gate_fb gate_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGKP gate_fb gate_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGFB gate_fb CLK gate_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGFB gate_fb gate_clk_n gate_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGNA wclk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPGNB wclk_n gate_en VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNGNA wclk_n CLK gate_stack VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMNGNB gate_stack gate_en VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPWCLK WCLK wclk_n VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
XMNWCLK WCLK wclk_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.91 as=0.91 pd=6.88 ps=6.88

* read start latch
XMNRDSET1 precharge CLK rd_set1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMNRDSET2 rd_set1 clk_late rd_set2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMNRDSET3 rd_set2 we_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMNRDHOLD precharge read_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRDSET1 precharge CLK rd_hold VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPRDSET2 precharge clk_late rd_hold VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPRDSET3 precharge we_n rd_hold VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPRDHOLD rd_hold read_run VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPRDRUN1 rdrun_stack precharge VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMPRDRUN2 read_run done rdrun_stack VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMNRDRUN1 read_run precharge VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNRDRUN2 read_run done VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* write start latch
XMNWRSET1 write1 CLK wr_set1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWRSET2 wr_set1 clk_late wr_set2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWRSET3 wr_set2 WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWRHOLD write1 write_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWRREAD1 write1 qle3 wr_read_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWRREAD2 wr_read_stack read_run wr_refresh_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWRREAD3 wr_refresh_stack rf_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPWRSET1 write1 CLK wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWRSET2 write1 clk_late wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWRSET3 write1 WE wr_hold VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWRHOLD wr_hold write_run wr_pstack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWRREAD1 wr_pstack qle3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWRREAD2 wr_pstack read_run VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWRREAD3 wr_pstack rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWRRUN1 wrrun_stack write1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWRRUN2 write_run done wrrun_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNWRRUN1 write_run write1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWRRUN2 write_run done VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge driver
XMPPRE PRE_N precharge VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
XMNPRE PRE_N precharge VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

* first gates of the sequence
XMPRWW1 rww_n read_run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPRWW2 rww_n read7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRWW1 rww_n read_run rww_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRWW2 rww_stack read7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPREAD1 read1 read_run VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNREAD1 read1 read_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
XMPWRITE2 write2 write1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.24 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNWRITE2 write2 write1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWBE1 wben_n write2 wbe_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNWBE2 wbe_stack1 write7 wbe_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNWBE3 wbe_stack2 we_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNWBE4 wbe_stack2 rf_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPWBE1 wben_n write2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPWBE2 wben_n write7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPWBE3 wben_n we_q wbe_pstack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPWBE4 wbe_pstack rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNWWL1 wwlen_n write4 wwl_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWWL2 wwl_stack1 write5 wwl_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWWL3 wwl_stack2 we_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWWL4 wwl_stack2 rf_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPWWL1 wwlen_n write4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPWWL2 wwlen_n write5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPWWL3 wwlen_n we_q wwl_pstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPWWL4 wwl_pstack rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPSEL1 wbsel_n rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPSEL2 wbsel_n qle3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNSEL1 wbsel_n rf_q sel_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNSEL2 sel_stack qle3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* end of the cycle
XMNDONE1 done write7 done_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNDONE2 done_stack qle6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNDONE3 done_stack rf_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPDONE1 done write7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPDONE2 done qle6 done_pstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPDONE3 done_pstack rf_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends timing_inputs

* Each test is a prep edge and a test edge. WE, RF, A3 and A1 change at the test's offset from the test edge,
* rising and falling in turn, and A2 and A0 change the other way, so every test starts from the levels that the
* prep edge captured.
VCLK clk_src 0 pulse(0 {vdd} 1.925n 150p 150p 1.6n 3n)
RCLK clk_src clkc 150
VEND write7 0 pulse({vdd} 0 3.2n 100p 100p 200p 3n)
VDATA data_src 0 pwl(0 0
+ 4.325n 0 4.475n {vdd} 10.325n {vdd} 10.475n 0 16.375n 0 16.525n {vdd} 22.375n {vdd} 22.525n 0
+ 28.425n 0 28.575n {vdd} 34.425n {vdd} 34.575n 0 40.475n 0 40.625n {vdd} 46.475n {vdd} 46.625n 0
+ 52.525n 0 52.675n {vdd} 58.525n {vdd} 58.675n 0 64.575n 0 64.725n {vdd} 70.575n {vdd} 70.725n 0
+ 76.625n 0 76.775n {vdd} 82.625n {vdd} 82.775n 0 88.675n 0 88.825n {vdd} 94.675n {vdd} 94.825n 0
+ 100.725n 0 100.875n {vdd} 106.725n {vdd} 106.875n 0 112.775n 0 112.925n {vdd} 118.775n {vdd} 118.925n 0
+ 124.825n 0 124.975n {vdd} 130.825n {vdd} 130.975n 0 136.875n 0 137.025n {vdd} 142.875n {vdd} 143.025n 0
+ 148.925n 0 149.075n {vdd} 154.925n {vdd} 155.075n 0 160.975n 0 161.125n {vdd} 166.975n {vdd} 167.125n 0
+ 173.025n 0 173.175n {vdd} 179.025n {vdd} 179.175n 0 185.075n 0 185.225n {vdd} 191.075n {vdd} 191.225n 0
+ 197.125n 0 197.275n {vdd} 203.125n {vdd} 203.275n 0 209.175n 0 209.325n {vdd} 215.175n {vdd} 215.325n 0
+ 221.225n 0 221.375n {vdd} 227.225n {vdd} 227.375n 0 233.275n 0 233.425n {vdd} 239.275n {vdd} 239.425n 0
+ 245.325n 0 245.475n {vdd} 251.325n {vdd} 251.475n 0)
VDATAN data_n_src 0 pwl(0 {vdd}
+ 4.325n {vdd} 4.475n 0 10.325n 0 10.475n {vdd} 16.375n {vdd} 16.525n 0 22.375n 0 22.525n {vdd}
+ 28.425n {vdd} 28.575n 0 34.425n 0 34.575n {vdd} 40.475n {vdd} 40.625n 0 46.475n 0 46.625n {vdd}
+ 52.525n {vdd} 52.675n 0 58.525n 0 58.675n {vdd} 64.575n {vdd} 64.725n 0 70.575n 0 70.725n {vdd}
+ 76.625n {vdd} 76.775n 0 82.625n 0 82.775n {vdd} 88.675n {vdd} 88.825n 0 94.675n 0 94.825n {vdd}
+ 100.725n {vdd} 100.875n 0 106.725n 0 106.875n {vdd} 112.775n {vdd} 112.925n 0 118.775n 0 118.925n {vdd}
+ 124.825n {vdd} 124.975n 0 130.825n 0 130.975n {vdd} 136.875n {vdd} 137.025n 0 142.875n 0 143.025n {vdd}
+ 148.925n {vdd} 149.075n 0 154.925n 0 155.075n {vdd} 160.975n {vdd} 161.125n 0 166.975n 0 167.125n {vdd}
+ 173.025n {vdd} 173.175n 0 179.025n 0 179.175n {vdd} 185.075n {vdd} 185.225n 0 191.075n 0 191.225n {vdd}
+ 197.125n {vdd} 197.275n 0 203.125n 0 203.275n {vdd} 209.175n {vdd} 209.325n 0 215.175n 0 215.325n {vdd}
+ 221.225n {vdd} 221.375n 0 227.225n 0 227.375n {vdd} 233.275n {vdd} 233.425n 0 239.275n 0 239.425n {vdd}
+ 245.325n {vdd} 245.475n 0 251.325n 0 251.475n {vdd})
RWE data_src wec 150
RRF data_src rfc 150
RA3 data_src a3c 150
RA1 data_src a1c 150
RA2 data_n_src a2c 150
RA0 data_n_src a0c 150
XCOPY clkc wec rfc a3c a2c a1c a0c aregc3 aregc2 aregc1 aregc0 pre_nc wclkc vdd 0 vdd 0 vdd write7 vdd 0 timing_inputs
CPRE_NC pre_nc 0 150f
CWCLKC wclkc 0 60f
CAREGC3 aregc3 0 10f
CAREGC2 aregc2 0 10f
CAREGC1 aregc1 0 10f
CAREGC0 aregc0 0 10f

* the timing block itself in whole 20 ns cycles at three of the offsets, where copy_mismatches counts the tests in
* which the block and the copy differ
VCLKB clkb_src 0 pulse(0 {vdd} 1.925n 150p 150p 9.85n 20n)
RCLKB clkb_src clkb 150
VDATAB datab_src 0 pwl(0 0
+ 21.625n 0 21.775n {vdd} 61.625n {vdd} 61.775n 0 101.825n 0 101.975n {vdd} 141.825n {vdd} 141.975n 0
+ 182.025n 0 182.175n {vdd} 222.025n {vdd} 222.175n 0)
VDATABN datab_n_src 0 pwl(0 {vdd}
+ 21.625n {vdd} 21.775n 0 61.625n 0 61.775n {vdd} 101.825n {vdd} 101.975n 0 141.825n 0 141.975n {vdd}
+ 182.025n {vdd} 182.175n 0 222.025n 0 222.175n {vdd})
RWEB datab_src web 150
RRFB datab_src rfb 150
RA3B datab_src a3b 150
RA1B datab_src a1b 150
RA2B datab_n_src a2b 150
RA0B datab_n_src a0b 150
XTIM clkb web rfb a3b a2b a1b a0b aregb3 aregb2 aregb1 aregb0 pre_nb pdb eqb saeb isob renb rwwb rwlenb wwlenb wbenb wbselb qleb wclkb vdd 0 timing
CPRE_NB pre_nb 0 150f
CPDB pdb 0 150f
CEQB eqb 0 100f
CSAEB saeb 0 80f
CISOB isob 0 80f
CRENB renb 0 80f
CRWWB rwwb 0 10f
CRWLENB rwlenb 0 15f
CWWLENB wwlenb 0 10f
CWBENB wbenb 0 60f
CWBSELB wbselb 0 90f
CQLEB qleb 0 60f
CWCLKB wclkb 0 60f
CAREGB3 aregb3 0 10f
CAREGB2 aregb2 0 10f
CAREGB1 aregb1 0 10f
CAREGB0 aregb0 0 10f

.control
set num_threads=1
save v(vdd) v(pre_nc) v(wclkc) v(xcopy.write_run) v(xcopy.we_q) v(xcopy.rf_q) v(aregc0) v(aregc1) v(aregc2) v(aregc3)
save v(pre_nb) v(wclkb) v(xtim.write_run) v(xtim.we_q) v(xtim.rf_q) v(aregb0) v(aregb1) v(aregb2) v(aregb3)
tran 10p 252.5n 0 200p

let vsup = v(vdd)[0]
let low = 0.1*vsup
let window = 1.2e-9
* the end of a window is read over 0.3 ns, longer than the largest time step, so it always holds a time point
let settled = 0.3e-9
let offset = -0.6e-9 + 0.05e-9*vector(21)
let copy_we_new_rise = vector(21)*0
let block_we_new_rise = vector(21)*0
let copy_we_new_fall = vector(21)*0
let block_we_new_fall = vector(21)*0
let copy_we_old_rise = vector(21)*0
let block_we_old_rise = vector(21)*0
let copy_we_old_fall = vector(21)*0
let block_we_old_fall = vector(21)*0
let copy_rf_new_rise = vector(21)*0
let block_rf_new_rise = vector(21)*0
let copy_rf_new_fall = vector(21)*0
let block_rf_new_fall = vector(21)*0
let copy_rf_old_rise = vector(21)*0
let block_rf_old_rise = vector(21)*0
let copy_rf_old_fall = vector(21)*0
let block_rf_old_fall = vector(21)*0
let copy_a_new_rise = vector(21)*0 + 1
let block_a_new_rise = vector(21)*0 + 1
let copy_a_new_fall = vector(21)*0 + 1
let block_a_new_fall = vector(21)*0 + 1
let copy_a_old_rise = vector(21)*0 + 1
let block_a_old_rise = vector(21)*0 + 1
let copy_a_old_fall = vector(21)*0 + 1
let block_a_old_fall = vector(21)*0 + 1

* A test captured the new levels when the new kind of cycle starts and the registers end the window at their new
* levels, and the old levels when the old kind starts and the registers hold their old levels all through it.
let test = 0
while test lt 48
  if test lt 42
    set at = xcopy
    set pin = c
    let j = floor(test/2)
    let t1 = 2e-9 + (2*test + 1)*3e-9
  else
    set at = xtim
    set pin = b
    let k = test - 42
    let j = 6*(floor(k/2) eq 0) + 10*(floor(k/2) eq 1) + 14*(floor(k/2) eq 2)
    let t1 = 2e-9 + (2*k + 1)*20e-9
  end
  let rise = 1 - (test - 2*floor(test/2))
  let inside = (time ge t1) and (time le t1 + window)
  let tail = (time ge t1 + window - settled) and (time le t1 + window)
  let up = rise*vsup
  let down = vsup - up

  * start of a read or of a write
  let pre_peak = vecmax(v(pre_n{$pin})*inside)
  let pre_end = vecmin(v(pre_n{$pin})*tail + 2*vsup*(1 - tail))
  let wclk_peak = vecmax(v(wclk{$pin})*inside)
  let run_peak = vecmax(v({$at}.write_run)*inside)
  let run_end = vecmin(v({$at}.write_run)*tail + 2*vsup*(1 - tail))
  let writes = (wclk_peak gt vsup - low) and (run_end gt vsup - low) and (pre_peak lt low)
  let reads = (pre_end gt vsup - low) and (wclk_peak lt low) and (run_peak lt low)

  * registers
  let we_new = (vecmax(abs(v({$at}.we_q) - up)*tail) lt low) and (rise*writes + (1 - rise)*reads)
  let we_old = (vecmax(abs(v({$at}.we_q) - down)*inside) lt low) and (rise*reads + (1 - rise)*writes)
  let rf_new = vecmax(abs(v({$at}.rf_q) - up)*tail) lt low
  let rf_old = vecmax(abs(v({$at}.rf_q) - down)*inside) lt low
  let a_same_new = (vecmax(abs(v(areg{$pin}3) - up)*tail) lt low) and (vecmax(abs(v(areg{$pin}1) - up)*tail) lt low)
  let a_same_old = (vecmax(abs(v(areg{$pin}3) - down)*inside) lt low) and (vecmax(abs(v(areg{$pin}1) - down)*inside) lt low)
  let a_other_new = (vecmax(abs(v(areg{$pin}2) - down)*tail) lt low) and (vecmax(abs(v(areg{$pin}0) - down)*tail) lt low)
  let a_other_old = (vecmax(abs(v(areg{$pin}2) - up)*inside) lt low) and (vecmax(abs(v(areg{$pin}0) - up)*inside) lt low)

  set into = copy
  if test ge 42
    set into = block
  end
  if rise eq 1
    let {$into}_we_new_rise[j] = we_new
    let {$into}_we_old_rise[j] = we_old
    let {$into}_rf_new_rise[j] = rf_new
    let {$into}_rf_old_rise[j] = rf_old
    let {$into}_a_new_rise[j] = {$into}_a_new_rise[j] and a_same_new
    let {$into}_a_new_fall[j] = {$into}_a_new_fall[j] and a_other_new
    let {$into}_a_old_rise[j] = {$into}_a_old_rise[j] and a_same_old
    let {$into}_a_old_fall[j] = {$into}_a_old_fall[j] and a_other_old
  else
    let {$into}_we_new_fall[j] = we_new
    let {$into}_we_old_fall[j] = we_old
    let {$into}_rf_new_fall[j] = rf_new
    let {$into}_rf_old_fall[j] = rf_old
    let {$into}_a_new_fall[j] = {$into}_a_new_fall[j] and a_same_new
    let {$into}_a_new_rise[j] = {$into}_a_new_rise[j] and a_other_new
    let {$into}_a_old_fall[j] = {$into}_a_old_fall[j] and a_same_old
    let {$into}_a_old_rise[j] = {$into}_a_old_rise[j] and a_other_old
  end
  let test = test + 1
end

* Setup runs from the earliest offset up to the first test that missed the new levels, and hold from the latest offset
* down to the last test that missed the old levels. Where that test is the first or the last of the grid, the edge of
* the grid stands in for the figure and is counted in grid_misses.
let index = vector(21)
let grid_misses = 0
let first = vecmin(index + 100*(copy_we_new_rise ne 0))
let last = vecmax((index + 1)*(copy_we_old_rise eq 0)) - 1
let grid_misses = grid_misses + (first lt 1) + (first gt 20) + (last lt 0) + (last gt 19)
let early = (first - 1)*(first ge 1)*(first le 20) + 20*(first gt 20)
let late = (last + 1)*(last ge 0)*(last le 19) + 20*(last gt 19)
let setup_we_rise_ns = -offset[early]*1e9
let hold_we_rise_ns = offset[late]*1e9
let first = vecmin(index + 100*(copy_we_new_fall ne 0))
let last = vecmax((index + 1)*(copy_we_old_fall eq 0)) - 1
let grid_misses = grid_misses + (first lt 1) + (first gt 20) + (last lt 0) + (last gt 19)
let early = (first - 1)*(first ge 1)*(first le 20) + 20*(first gt 20)
let late = (last + 1)*(last ge 0)*(last le 19) + 20*(last gt 19)
let setup_we_fall_ns = -offset[early]*1e9
let hold_we_fall_ns = offset[late]*1e9
let first = vecmin(index + 100*(copy_rf_new_rise ne 0))
let last = vecmax((index + 1)*(copy_rf_old_rise eq 0)) - 1
let grid_misses = grid_misses + (first lt 1) + (first gt 20) + (last lt 0) + (last gt 19)
let early = (first - 1)*(first ge 1)*(first le 20) + 20*(first gt 20)
let late = (last + 1)*(last ge 0)*(last le 19) + 20*(last gt 19)
let setup_rf_rise_ns = -offset[early]*1e9
let hold_rf_rise_ns = offset[late]*1e9
let first = vecmin(index + 100*(copy_rf_new_fall ne 0))
let last = vecmax((index + 1)*(copy_rf_old_fall eq 0)) - 1
let grid_misses = grid_misses + (first lt 1) + (first gt 20) + (last lt 0) + (last gt 19)
let early = (first - 1)*(first ge 1)*(first le 20) + 20*(first gt 20)
let late = (last + 1)*(last ge 0)*(last le 19) + 20*(last gt 19)
let setup_rf_fall_ns = -offset[early]*1e9
let hold_rf_fall_ns = offset[late]*1e9
let first = vecmin(index + 100*(copy_a_new_rise ne 0))
let last = vecmax((index + 1)*(copy_a_old_rise eq 0)) - 1
let grid_misses = grid_misses + (first lt 1) + (first gt 20) + (last lt 0) + (last gt 19)
let early = (first - 1)*(first ge 1)*(first le 20) + 20*(first gt 20)
let late = (last + 1)*(last ge 0)*(last le 19) + 20*(last gt 19)
let setup_a_rise_ns = -offset[early]*1e9
let hold_a_rise_ns = offset[late]*1e9
let first = vecmin(index + 100*(copy_a_new_fall ne 0))
let last = vecmax((index + 1)*(copy_a_old_fall eq 0)) - 1
let grid_misses = grid_misses + (first lt 1) + (first gt 20) + (last lt 0) + (last gt 19)
let early = (first - 1)*(first ge 1)*(first le 20) + 20*(first gt 20)
let late = (last + 1)*(last ge 0)*(last le 19) + 20*(last gt 19)
let setup_a_fall_ns = -offset[early]*1e9
let hold_a_fall_ns = offset[late]*1e9

* worse direction
let setup_we_ns = setup_we_rise_ns
if setup_we_fall_ns gt setup_we_ns
  let setup_we_ns = setup_we_fall_ns
end
let hold_we_ns = hold_we_rise_ns
if hold_we_fall_ns gt hold_we_ns
  let hold_we_ns = hold_we_fall_ns
end
let setup_rf_ns = setup_rf_rise_ns
if setup_rf_fall_ns gt setup_rf_ns
  let setup_rf_ns = setup_rf_fall_ns
end
let hold_rf_ns = hold_rf_rise_ns
if hold_rf_fall_ns gt hold_rf_ns
  let hold_rf_ns = hold_rf_fall_ns
end
let setup_a_ns = setup_a_rise_ns
if setup_a_fall_ns gt setup_a_ns
  let setup_a_ns = setup_a_fall_ns
end
let hold_a_ns = hold_a_rise_ns
if hold_a_fall_ns gt hold_a_ns
  let hold_a_ns = hold_a_fall_ns
end

* tests where the copy and the block differ
let copy_mismatches = 0
let copy_mismatches = copy_mismatches + (copy_we_new_rise[6] ne block_we_new_rise[6])
let copy_mismatches = copy_mismatches + (copy_we_new_fall[6] ne block_we_new_fall[6])
let copy_mismatches = copy_mismatches + (copy_we_old_rise[6] ne block_we_old_rise[6])
let copy_mismatches = copy_mismatches + (copy_we_old_fall[6] ne block_we_old_fall[6])
let copy_mismatches = copy_mismatches + (copy_rf_new_rise[6] ne block_rf_new_rise[6])
let copy_mismatches = copy_mismatches + (copy_rf_new_fall[6] ne block_rf_new_fall[6])
let copy_mismatches = copy_mismatches + (copy_rf_old_rise[6] ne block_rf_old_rise[6])
let copy_mismatches = copy_mismatches + (copy_rf_old_fall[6] ne block_rf_old_fall[6])
let copy_mismatches = copy_mismatches + (copy_a_new_rise[6] ne block_a_new_rise[6])
let copy_mismatches = copy_mismatches + (copy_a_new_fall[6] ne block_a_new_fall[6])
let copy_mismatches = copy_mismatches + (copy_a_old_rise[6] ne block_a_old_rise[6])
let copy_mismatches = copy_mismatches + (copy_a_old_fall[6] ne block_a_old_fall[6])
let copy_mismatches = copy_mismatches + (copy_we_new_rise[10] ne block_we_new_rise[10])
let copy_mismatches = copy_mismatches + (copy_we_new_fall[10] ne block_we_new_fall[10])
let copy_mismatches = copy_mismatches + (copy_we_old_rise[10] ne block_we_old_rise[10])
let copy_mismatches = copy_mismatches + (copy_we_old_fall[10] ne block_we_old_fall[10])
let copy_mismatches = copy_mismatches + (copy_rf_new_rise[10] ne block_rf_new_rise[10])
let copy_mismatches = copy_mismatches + (copy_rf_new_fall[10] ne block_rf_new_fall[10])
let copy_mismatches = copy_mismatches + (copy_rf_old_rise[10] ne block_rf_old_rise[10])
let copy_mismatches = copy_mismatches + (copy_rf_old_fall[10] ne block_rf_old_fall[10])
let copy_mismatches = copy_mismatches + (copy_a_new_rise[10] ne block_a_new_rise[10])
let copy_mismatches = copy_mismatches + (copy_a_new_fall[10] ne block_a_new_fall[10])
let copy_mismatches = copy_mismatches + (copy_a_old_rise[10] ne block_a_old_rise[10])
let copy_mismatches = copy_mismatches + (copy_a_old_fall[10] ne block_a_old_fall[10])
let copy_mismatches = copy_mismatches + (copy_we_new_rise[14] ne block_we_new_rise[14])
let copy_mismatches = copy_mismatches + (copy_we_new_fall[14] ne block_we_new_fall[14])
let copy_mismatches = copy_mismatches + (copy_we_old_rise[14] ne block_we_old_rise[14])
let copy_mismatches = copy_mismatches + (copy_we_old_fall[14] ne block_we_old_fall[14])
let copy_mismatches = copy_mismatches + (copy_rf_new_rise[14] ne block_rf_new_rise[14])
let copy_mismatches = copy_mismatches + (copy_rf_new_fall[14] ne block_rf_new_fall[14])
let copy_mismatches = copy_mismatches + (copy_rf_old_rise[14] ne block_rf_old_rise[14])
let copy_mismatches = copy_mismatches + (copy_rf_old_fall[14] ne block_rf_old_fall[14])
let copy_mismatches = copy_mismatches + (copy_a_new_rise[14] ne block_a_new_rise[14])
let copy_mismatches = copy_mismatches + (copy_a_new_fall[14] ne block_a_new_fall[14])
let copy_mismatches = copy_mismatches + (copy_a_old_rise[14] ne block_a_old_rise[14])
let copy_mismatches = copy_mismatches + (copy_a_old_fall[14] ne block_a_old_fall[14])

echo "offset_ns  we_rise we_fall  rf_rise rf_fall  a_rise a_fall  (n new, o old, - neither)"
let j = 0
while j lt 21
  let offset_ns = offset[j]*1e9
  set row = "$&offset_ns "
  set mark = -
  if copy_we_new_rise[j] ne 0
    set mark = n
  end
  if copy_we_old_rise[j] ne 0
    set mark = o
  end
  set row = "$row $mark"
  set mark = -
  if copy_we_new_fall[j] ne 0
    set mark = n
  end
  if copy_we_old_fall[j] ne 0
    set mark = o
  end
  set row = "$row $mark"
  set mark = -
  if copy_rf_new_rise[j] ne 0
    set mark = n
  end
  if copy_rf_old_rise[j] ne 0
    set mark = o
  end
  set row = "$row $mark"
  set mark = -
  if copy_rf_new_fall[j] ne 0
    set mark = n
  end
  if copy_rf_old_fall[j] ne 0
    set mark = o
  end
  set row = "$row $mark"
  set mark = -
  if copy_a_new_rise[j] ne 0
    set mark = n
  end
  if copy_a_old_rise[j] ne 0
    set mark = o
  end
  set row = "$row $mark"
  set mark = -
  if copy_a_new_fall[j] ne 0
    set mark = n
  end
  if copy_a_old_fall[j] ne 0
    set mark = o
  end
  set row = "$row $mark"
  echo "$row"
  let j = j + 1
end

print setup_we_ns hold_we_ns setup_rf_ns hold_rf_ns setup_a_ns hold_a_ns
print setup_we_rise_ns setup_we_fall_ns hold_we_rise_ns hold_we_fall_ns
print setup_rf_rise_ns setup_rf_fall_ns hold_rf_rise_ns hold_rf_fall_ns
print setup_a_rise_ns setup_a_fall_ns hold_a_rise_ns hold_a_fall_ns
print grid_misses copy_mismatches

* the macro's inputs may change 0.5 ns after the edge
let hold_inputs_ns = max(hold_we_ns, max(hold_rf_ns, hold_a_ns))
print hold_inputs_ns
.endc

.end
