* timing block edges, gated write clock and supply charge, with the real column gate loads

* read, refresh, write, read, read, write, refresh from the edge at 5 ns, one every 20 ns
* WE changes 0.2 ns after each edge, so every cycle also checks the 0.2 ns WE hold, and the other pins 0.5 ns
VDD vdd 0 {vdd}
VTIM vtim 0 {vdd}
VLOAD vload 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 4.925n 150p 150p 9.85n 20n)
RCLK clk_src clk 150
VWE we_src 0 pwl(0 {0} 25.125n {0} 25.275n {vdd} 45.125n {vdd} 45.275n {0} 85.125n {0} 85.275n {vdd} 105.125n {vdd} 105.275n {0})
RWE we_src we 150
VRF rf_src 0 pwl(0 {0} 5.425n {0} 5.575n {vdd} 25.425n {vdd} 25.575n {0} 105.425n {0} 105.575n {vdd})
RRF rf_src rf 150
VA0 a0_src 0 pwl(0 {vdd} 5.425n {vdd} 5.575n {0} 25.425n {0} 25.575n {vdd} 45.425n {vdd} 45.575n {0} 65.425n {0} 65.575n {vdd} 85.425n {vdd} 85.575n {0} 105.425n {0} 105.575n {vdd})
RA0 a0_src a0 150
VA3 a3_src 0 pwl(0 {0} 5.425n {0} 5.575n {vdd} 45.425n {vdd} 45.575n {0} 85.425n {0} 85.575n {vdd})
RA3 a3_src a3 150
VD d_src 0 pwl(0 {0} 25.425n {0} 25.575n {vdd} 45.425n {vdd} 45.575n {0} 65.425n {0} 65.575n {vdd} 85.425n {vdd} 85.575n {0} 105.425n {0} 105.575n {vdd})
RD d_src d 150
VA2 a2_src 0 0
RA2 a2_src a2 150
VA1 a1_src 0 0
RA1 a1_src a1 150

XTIM clk we rf a3 a2 a1 a0 areg3 areg2 areg1 areg0 pre_n pd eq sae iso ren rww rwlen wwlen wben wbsel qle wclk vtim 0 timing

* sixteen column D registers on the gated clock
XREG0 wclk d dq0 vload 0 dff
XREG1 wclk d dq1 vload 0 dff
XREG2 wclk d dq2 vload 0 dff
XREG3 wclk d dq3 vload 0 dff
XREG4 wclk d dq4 vload 0 dff
XREG5 wclk d dq5 vload 0 dff
XREG6 wclk d dq6 vload 0 dff
XREG7 wclk d dq7 vload 0 dff
XREG8 wclk d dq8 vload 0 dff
XREG9 wclk d dq9 vload 0 dff
XREG10 wclk d dq10 vload 0 dff
XREG11 wclk d dq11 vload 0 dff
XREG12 wclk d dq12 vload 0 dff
XREG13 wclk d dq13 vload 0 dff
XREG14 wclk d dq14 vload 0 dff
XREG15 wclk d dq15 vload 0 dff

* gate loads of sixteen columns, the reference column and the row driver, the drawn wire of
* sixteen columns (extraction of layout/column.tcl) and the feed from the timing block
XLPPRE vload pre_n vload vload sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.34 ps=54.34
CPRE_N pre_n 0 45.8f
XLNPD 0 pd 0 0 sky130_fd_pr__nfet_01v8 w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
CPD pd 0 56.6f
XLNEQ 0 eq 0 0 sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
XLNEQI 0 eq 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XLPEQI vload eq vload vload sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
CEQ eq 0 55.1f
XLNSAE 0 sae 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
CSAE sae 0 42f
XLNISO 0 iso 0 0 sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.74 as=9.74 pd=67.78 ps=67.78
XLPISO vload iso vload vload sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
CISO iso 0 83.9f
XLNREN 0 ren 0 0 sky130_fd_pr__nfet_01v8 w=34.02 l=0.15 ad=9.87 as=9.87 pd=68.62 ps=68.62
XLPREN vload ren vload vload sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CREN ren 0 78.1f
XLNQLE 0 qle 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
XLPQLE vload qle vload vload sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
XLNQLET 0 qle 0 0 sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
CQLE qle 0 85f
XLNRWW 0 rww 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLPRWW vload rww vload vload sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNRWWS 0 rww 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLPRWWS vload rww vload vload sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CRWW rww 0 5f
XLNRWLEN 0 rwlen 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
XLPRWLEN vload rwlen vload vload sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XLNWWLEN 0 wwlen 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLPWWLEN vload wwlen vload vload sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
XLNWBEN 0 wben 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
XLPWBEN vload wben vload vload sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
CWBEN wben 0 66.2f
XLNWBSEL 0 wbsel 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9
XLPWBSEL vload wbsel vload vload sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 ad=9.74 as=9.74 pd=67.78 ps=67.78
CWBSEL wbsel 0 71f
CWCLK wclk 0 62.5f
CCLK clk 0 5f
CAREG0 areg0 0 10f
CAREG1 areg1 0 10f
CAREG2 areg2 0 10f
CAREG3 areg3 0 10f

* trapezoidal steps and the kit gmin stopped the run at a CLK fall at ss and 0 C
.option method=gear gmin=1e-12
.control
set num_threads=1
save v(clk) v(vdd) v(pre_n) v(pd) v(eq) v(sae) v(iso) v(ren) v(rww) v(rwlen) v(wwlen) v(wben) v(wbsel) v(qle) v(wclk) v(dq0) v(dq15) i(vtim)
tran 10p 145n
let vsup = v(vdd)[0]
let half = 0.5 * vsup
meas tran at_read1_pre_n_rise when v(pre_n)=$&half rise=1 td=4n
meas tran at_read1_pd_rise when v(pd)=$&half rise=1 td=4n
meas tran at_read1_pd_fall when v(pd)=$&half fall=1 td=4n
meas tran at_read1_rww_rise when v(rww)=$&half rise=1 td=4n
meas tran at_read1_rww_fall when v(rww)=$&half fall=1 td=4n
meas tran at_read1_eq_fall when v(eq)=$&half fall=1 td=4n
meas tran at_read1_iso_fall when v(iso)=$&half fall=1 td=4n
meas tran at_read1_ren_rise when v(ren)=$&half rise=1 td=4n
meas tran at_read1_ren_fall when v(ren)=$&half fall=1 td=4n
meas tran at_read1_rwlen_rise when v(rwlen)=$&half rise=1 td=4n
meas tran at_read1_rwlen_fall when v(rwlen)=$&half fall=1 td=4n
meas tran at_read1_qle_rise when v(qle)=$&half rise=1 td=4n
meas tran at_read1_qle_fall when v(qle)=$&half fall=1 td=4n
meas tran at_read1_eq_rise when v(eq)=$&half rise=1 td=4n
meas tran at_read1_iso_rise when v(iso)=$&half rise=1 td=4n
meas tran at_read1_sae_fall when v(sae)=$&half fall=1 td=4n
meas tran at_read1_pre_n_fall when v(pre_n)=$&half fall=1 td=4n
meas tran at_read1_sae_start when v(sae)=0.1 rise=1 td=4n
meas tran read1_charge integ i(vtim) from=4n to=24n
meas tran at_refresh1_pre_n_rise when v(pre_n)=$&half rise=1 td=24n
meas tran at_refresh1_pd_rise when v(pd)=$&half rise=1 td=24n
meas tran at_refresh1_pd_fall when v(pd)=$&half fall=1 td=24n
meas tran at_refresh1_rww_rise when v(rww)=$&half rise=1 td=24n
meas tran at_refresh1_rww_fall when v(rww)=$&half fall=1 td=24n
meas tran at_refresh1_eq_fall when v(eq)=$&half fall=1 td=24n
meas tran at_refresh1_iso_fall when v(iso)=$&half fall=1 td=24n
meas tran at_refresh1_ren_rise when v(ren)=$&half rise=1 td=24n
meas tran at_refresh1_ren_fall when v(ren)=$&half fall=1 td=24n
meas tran at_refresh1_rwlen_rise when v(rwlen)=$&half rise=1 td=24n
meas tran at_refresh1_rwlen_fall when v(rwlen)=$&half fall=1 td=24n
meas tran at_refresh1_qle_rise when v(qle)=$&half rise=1 td=24n
meas tran at_refresh1_qle_fall when v(qle)=$&half fall=1 td=24n
meas tran at_refresh1_eq_rise when v(eq)=$&half rise=1 td=24n
meas tran at_refresh1_iso_rise when v(iso)=$&half rise=1 td=24n
meas tran at_refresh1_sae_fall when v(sae)=$&half fall=1 td=24n
meas tran at_refresh1_pre_n_fall when v(pre_n)=$&half fall=1 td=24n
meas tran at_refresh1_wbsel_rise when v(wbsel)=$&half rise=1 td=24n
meas tran at_refresh1_wben_rise when v(wben)=$&half rise=1 td=24n
meas tran at_refresh1_wwlen_rise when v(wwlen)=$&half rise=1 td=24n
meas tran at_refresh1_wwlen_fall when v(wwlen)=$&half fall=1 td=24n
meas tran at_refresh1_wben_fall when v(wben)=$&half fall=1 td=24n
meas tran at_refresh1_wbsel_fall when v(wbsel)=$&half fall=1 td=24n
meas tran at_refresh1_sae_start when v(sae)=0.1 rise=1 td=24n
meas tran refresh1_charge integ i(vtim) from=24n to=44n
meas tran at_write1_wclk_rise when v(wclk)=$&half rise=1 td=44n
meas tran at_write1_wclk_fall when v(wclk)=$&half fall=1 td=44n
meas tran at_write1_wben_rise when v(wben)=$&half rise=1 td=44n
meas tran at_write1_wwlen_rise when v(wwlen)=$&half rise=1 td=44n
meas tran at_write1_wwlen_fall when v(wwlen)=$&half fall=1 td=44n
meas tran at_write1_wben_fall when v(wben)=$&half fall=1 td=44n
meas tran write1_charge integ i(vtim) from=44n to=64n
meas tran at_read2_pre_n_rise when v(pre_n)=$&half rise=1 td=64n
meas tran at_read2_pd_rise when v(pd)=$&half rise=1 td=64n
meas tran at_read2_pd_fall when v(pd)=$&half fall=1 td=64n
meas tran at_read2_rww_rise when v(rww)=$&half rise=1 td=64n
meas tran at_read2_rww_fall when v(rww)=$&half fall=1 td=64n
meas tran at_read2_eq_fall when v(eq)=$&half fall=1 td=64n
meas tran at_read2_iso_fall when v(iso)=$&half fall=1 td=64n
meas tran at_read2_ren_rise when v(ren)=$&half rise=1 td=64n
meas tran at_read2_ren_fall when v(ren)=$&half fall=1 td=64n
meas tran at_read2_rwlen_rise when v(rwlen)=$&half rise=1 td=64n
meas tran at_read2_rwlen_fall when v(rwlen)=$&half fall=1 td=64n
meas tran at_read2_qle_rise when v(qle)=$&half rise=1 td=64n
meas tran at_read2_qle_fall when v(qle)=$&half fall=1 td=64n
meas tran at_read2_eq_rise when v(eq)=$&half rise=1 td=64n
meas tran at_read2_iso_rise when v(iso)=$&half rise=1 td=64n
meas tran at_read2_sae_fall when v(sae)=$&half fall=1 td=64n
meas tran at_read2_pre_n_fall when v(pre_n)=$&half fall=1 td=64n
meas tran at_read2_sae_start when v(sae)=0.1 rise=1 td=64n
meas tran read2_charge integ i(vtim) from=64n to=84n
meas tran at_read3_pre_n_rise when v(pre_n)=$&half rise=1 td=84n
meas tran at_read3_pd_rise when v(pd)=$&half rise=1 td=84n
meas tran at_read3_pd_fall when v(pd)=$&half fall=1 td=84n
meas tran at_read3_rww_rise when v(rww)=$&half rise=1 td=84n
meas tran at_read3_rww_fall when v(rww)=$&half fall=1 td=84n
meas tran at_read3_eq_fall when v(eq)=$&half fall=1 td=84n
meas tran at_read3_iso_fall when v(iso)=$&half fall=1 td=84n
meas tran at_read3_ren_rise when v(ren)=$&half rise=1 td=84n
meas tran at_read3_ren_fall when v(ren)=$&half fall=1 td=84n
meas tran at_read3_rwlen_rise when v(rwlen)=$&half rise=1 td=84n
meas tran at_read3_rwlen_fall when v(rwlen)=$&half fall=1 td=84n
meas tran at_read3_qle_rise when v(qle)=$&half rise=1 td=84n
meas tran at_read3_qle_fall when v(qle)=$&half fall=1 td=84n
meas tran at_read3_eq_rise when v(eq)=$&half rise=1 td=84n
meas tran at_read3_iso_rise when v(iso)=$&half rise=1 td=84n
meas tran at_read3_sae_fall when v(sae)=$&half fall=1 td=84n
meas tran at_read3_pre_n_fall when v(pre_n)=$&half fall=1 td=84n
meas tran at_read3_sae_start when v(sae)=0.1 rise=1 td=84n
meas tran read3_charge integ i(vtim) from=84n to=104n
meas tran at_write2_wclk_rise when v(wclk)=$&half rise=1 td=104n
meas tran at_write2_wclk_fall when v(wclk)=$&half fall=1 td=104n
meas tran at_write2_wben_rise when v(wben)=$&half rise=1 td=104n
meas tran at_write2_wwlen_rise when v(wwlen)=$&half rise=1 td=104n
meas tran at_write2_wwlen_fall when v(wwlen)=$&half fall=1 td=104n
meas tran at_write2_wben_fall when v(wben)=$&half fall=1 td=104n
meas tran write2_charge integ i(vtim) from=104n to=124n
meas tran at_refresh2_pre_n_rise when v(pre_n)=$&half rise=1 td=124n
meas tran at_refresh2_pd_rise when v(pd)=$&half rise=1 td=124n
meas tran at_refresh2_pd_fall when v(pd)=$&half fall=1 td=124n
meas tran at_refresh2_rww_rise when v(rww)=$&half rise=1 td=124n
meas tran at_refresh2_rww_fall when v(rww)=$&half fall=1 td=124n
meas tran at_refresh2_eq_fall when v(eq)=$&half fall=1 td=124n
meas tran at_refresh2_iso_fall when v(iso)=$&half fall=1 td=124n
meas tran at_refresh2_ren_rise when v(ren)=$&half rise=1 td=124n
meas tran at_refresh2_ren_fall when v(ren)=$&half fall=1 td=124n
meas tran at_refresh2_rwlen_rise when v(rwlen)=$&half rise=1 td=124n
meas tran at_refresh2_rwlen_fall when v(rwlen)=$&half fall=1 td=124n
meas tran at_refresh2_qle_rise when v(qle)=$&half rise=1 td=124n
meas tran at_refresh2_qle_fall when v(qle)=$&half fall=1 td=124n
meas tran at_refresh2_eq_rise when v(eq)=$&half rise=1 td=124n
meas tran at_refresh2_iso_rise when v(iso)=$&half rise=1 td=124n
meas tran at_refresh2_sae_fall when v(sae)=$&half fall=1 td=124n
meas tran at_refresh2_pre_n_fall when v(pre_n)=$&half fall=1 td=124n
meas tran at_refresh2_wbsel_rise when v(wbsel)=$&half rise=1 td=124n
meas tran at_refresh2_wben_rise when v(wben)=$&half rise=1 td=124n
meas tran at_refresh2_wwlen_rise when v(wwlen)=$&half rise=1 td=124n
meas tran at_refresh2_wwlen_fall when v(wwlen)=$&half fall=1 td=124n
meas tran at_refresh2_wben_fall when v(wben)=$&half fall=1 td=124n
meas tran at_refresh2_wbsel_fall when v(wbsel)=$&half fall=1 td=124n
meas tran at_refresh2_sae_start when v(sae)=0.1 rise=1 td=124n
meas tran refresh2_charge integ i(vtim) from=124n to=144n
meas tran read1_wclk_max max v(wclk) from=4n to=24n
meas tran read1_wbsel_max max v(wbsel) from=5n to=24n
meas tran read1_wben_max max v(wben) from=5n to=24n
meas tran read1_wwlen_max max v(wwlen) from=5n to=24n
meas tran refresh1_wclk_max max v(wclk) from=24n to=44n
meas tran write1_pre_n_max max v(pre_n) from=45n to=64n
meas tran write1_pd_max max v(pd) from=45n to=64n
meas tran write1_sae_max max v(sae) from=45n to=64n
meas tran write1_ren_max max v(ren) from=45n to=64n
meas tran write1_rww_max max v(rww) from=45n to=64n
meas tran write1_rwlen_max max v(rwlen) from=45n to=64n
meas tran write1_qle_max max v(qle) from=45n to=64n
meas tran write1_wbsel_max max v(wbsel) from=45n to=64n
meas tran write1_eq_min min v(eq) from=45n to=64n
meas tran write1_iso_min min v(iso) from=45n to=64n
meas tran read2_wclk_max max v(wclk) from=64n to=84n
meas tran read2_wbsel_max max v(wbsel) from=65n to=84n
meas tran read2_wben_max max v(wben) from=65n to=84n
meas tran read2_wwlen_max max v(wwlen) from=65n to=84n
meas tran read3_wclk_max max v(wclk) from=84n to=104n
meas tran read3_wbsel_max max v(wbsel) from=85n to=104n
meas tran read3_wben_max max v(wben) from=85n to=104n
meas tran read3_wwlen_max max v(wwlen) from=85n to=104n
meas tran write2_pre_n_max max v(pre_n) from=105n to=124n
meas tran write2_pd_max max v(pd) from=105n to=124n
meas tran write2_sae_max max v(sae) from=105n to=124n
meas tran write2_ren_max max v(ren) from=105n to=124n
meas tran write2_rww_max max v(rww) from=105n to=124n
meas tran write2_rwlen_max max v(rwlen) from=105n to=124n
meas tran write2_qle_max max v(qle) from=105n to=124n
meas tran write2_wbsel_max max v(wbsel) from=105n to=124n
meas tran write2_eq_min min v(eq) from=105n to=124n
meas tran write2_iso_min min v(iso) from=105n to=124n
meas tran refresh2_wclk_max max v(wclk) from=124n to=144n
meas tran dq_write1 find v(dq0) at=64n
meas tran dq_read3 find v(dq15) at=104n
meas tran dq_write2 find v(dq0) at=124n
meas tran dq_refresh2 find v(dq15) at=144n
let read1_pre_n_rise = (at_read1_pre_n_rise - 5n) * 1e9
let read1_pd_rise = (at_read1_pd_rise - 5n) * 1e9
let read1_pd_fall = (at_read1_pd_fall - 5n) * 1e9
let read1_rww_rise = (at_read1_rww_rise - 5n) * 1e9
let read1_rww_fall = (at_read1_rww_fall - 5n) * 1e9
let read1_eq_fall = (at_read1_eq_fall - 5n) * 1e9
let read1_iso_fall = (at_read1_iso_fall - 5n) * 1e9
let read1_ren_rise = (at_read1_ren_rise - 5n) * 1e9
let read1_ren_fall = (at_read1_ren_fall - 5n) * 1e9
let read1_rwlen_rise = (at_read1_rwlen_rise - 5n) * 1e9
let read1_rwlen_fall = (at_read1_rwlen_fall - 5n) * 1e9
let read1_qle_rise = (at_read1_qle_rise - 5n) * 1e9
let read1_qle_fall = (at_read1_qle_fall - 5n) * 1e9
let read1_eq_rise = (at_read1_eq_rise - 5n) * 1e9
let read1_iso_rise = (at_read1_iso_rise - 5n) * 1e9
let read1_sae_fall = (at_read1_sae_fall - 5n) * 1e9
let read1_pre_n_fall = (at_read1_pre_n_fall - 5n) * 1e9
let read1_sae_start = (at_read1_sae_start - 5n) * 1e9
let read1_iso_after_eq = read1_iso_fall - read1_eq_fall
let read1_ren_after_eq = read1_ren_fall - read1_eq_fall
let read1_rwlen_after_eq = read1_rwlen_fall - read1_eq_fall
let ends = vector(9)
let ends[0] = read1_pre_n_fall
let ends[1] = read1_rww_fall
let ends[2] = read1_rwlen_fall
let ends[3] = read1_ren_fall
let ends[4] = read1_pd_fall
let ends[5] = read1_qle_fall
let ends[6] = read1_eq_rise
let ends[7] = read1_iso_rise
let ends[8] = read1_sae_fall
let read1_idle = vecmax(ends)
let read1_energy_pj = -read1_charge * vsup * 1e12
let refresh1_pre_n_rise = (at_refresh1_pre_n_rise - 25n) * 1e9
let refresh1_pd_rise = (at_refresh1_pd_rise - 25n) * 1e9
let refresh1_pd_fall = (at_refresh1_pd_fall - 25n) * 1e9
let refresh1_rww_rise = (at_refresh1_rww_rise - 25n) * 1e9
let refresh1_rww_fall = (at_refresh1_rww_fall - 25n) * 1e9
let refresh1_eq_fall = (at_refresh1_eq_fall - 25n) * 1e9
let refresh1_iso_fall = (at_refresh1_iso_fall - 25n) * 1e9
let refresh1_ren_rise = (at_refresh1_ren_rise - 25n) * 1e9
let refresh1_ren_fall = (at_refresh1_ren_fall - 25n) * 1e9
let refresh1_rwlen_rise = (at_refresh1_rwlen_rise - 25n) * 1e9
let refresh1_rwlen_fall = (at_refresh1_rwlen_fall - 25n) * 1e9
let refresh1_qle_rise = (at_refresh1_qle_rise - 25n) * 1e9
let refresh1_qle_fall = (at_refresh1_qle_fall - 25n) * 1e9
let refresh1_eq_rise = (at_refresh1_eq_rise - 25n) * 1e9
let refresh1_iso_rise = (at_refresh1_iso_rise - 25n) * 1e9
let refresh1_sae_fall = (at_refresh1_sae_fall - 25n) * 1e9
let refresh1_pre_n_fall = (at_refresh1_pre_n_fall - 25n) * 1e9
let refresh1_wbsel_rise = (at_refresh1_wbsel_rise - 25n) * 1e9
let refresh1_wben_rise = (at_refresh1_wben_rise - 25n) * 1e9
let refresh1_wwlen_rise = (at_refresh1_wwlen_rise - 25n) * 1e9
let refresh1_wwlen_fall = (at_refresh1_wwlen_fall - 25n) * 1e9
let refresh1_wben_fall = (at_refresh1_wben_fall - 25n) * 1e9
let refresh1_wbsel_fall = (at_refresh1_wbsel_fall - 25n) * 1e9
let refresh1_sae_start = (at_refresh1_sae_start - 25n) * 1e9
let refresh1_iso_after_eq = refresh1_iso_fall - refresh1_eq_fall
let refresh1_ren_after_eq = refresh1_ren_fall - refresh1_eq_fall
let refresh1_rwlen_after_eq = refresh1_rwlen_fall - refresh1_eq_fall
let ends = vector(12)
let ends[0] = refresh1_pre_n_fall
let ends[1] = refresh1_rww_fall
let ends[2] = refresh1_rwlen_fall
let ends[3] = refresh1_ren_fall
let ends[4] = refresh1_pd_fall
let ends[5] = refresh1_qle_fall
let ends[6] = refresh1_eq_rise
let ends[7] = refresh1_iso_rise
let ends[8] = refresh1_sae_fall
let ends[9] = refresh1_wbsel_fall
let ends[10] = refresh1_wben_fall
let ends[11] = refresh1_wwlen_fall
let refresh1_idle = vecmax(ends)
let refresh1_energy_pj = -refresh1_charge * vsup * 1e12
let write1_wclk_rise = (at_write1_wclk_rise - 45n) * 1e9
let write1_wclk_fall = (at_write1_wclk_fall - 45n) * 1e9
let write1_wben_rise = (at_write1_wben_rise - 45n) * 1e9
let write1_wwlen_rise = (at_write1_wwlen_rise - 45n) * 1e9
let write1_wwlen_fall = (at_write1_wwlen_fall - 45n) * 1e9
let write1_wben_fall = (at_write1_wben_fall - 45n) * 1e9
let ends = vector(2)
let ends[0] = write1_wben_fall
let ends[1] = write1_wwlen_fall
let write1_idle = vecmax(ends)
let write1_energy_pj = -write1_charge * vsup * 1e12
let read2_pre_n_rise = (at_read2_pre_n_rise - 65n) * 1e9
let read2_pd_rise = (at_read2_pd_rise - 65n) * 1e9
let read2_pd_fall = (at_read2_pd_fall - 65n) * 1e9
let read2_rww_rise = (at_read2_rww_rise - 65n) * 1e9
let read2_rww_fall = (at_read2_rww_fall - 65n) * 1e9
let read2_eq_fall = (at_read2_eq_fall - 65n) * 1e9
let read2_iso_fall = (at_read2_iso_fall - 65n) * 1e9
let read2_ren_rise = (at_read2_ren_rise - 65n) * 1e9
let read2_ren_fall = (at_read2_ren_fall - 65n) * 1e9
let read2_rwlen_rise = (at_read2_rwlen_rise - 65n) * 1e9
let read2_rwlen_fall = (at_read2_rwlen_fall - 65n) * 1e9
let read2_qle_rise = (at_read2_qle_rise - 65n) * 1e9
let read2_qle_fall = (at_read2_qle_fall - 65n) * 1e9
let read2_eq_rise = (at_read2_eq_rise - 65n) * 1e9
let read2_iso_rise = (at_read2_iso_rise - 65n) * 1e9
let read2_sae_fall = (at_read2_sae_fall - 65n) * 1e9
let read2_pre_n_fall = (at_read2_pre_n_fall - 65n) * 1e9
let read2_sae_start = (at_read2_sae_start - 65n) * 1e9
let read2_iso_after_eq = read2_iso_fall - read2_eq_fall
let read2_ren_after_eq = read2_ren_fall - read2_eq_fall
let read2_rwlen_after_eq = read2_rwlen_fall - read2_eq_fall
let ends = vector(9)
let ends[0] = read2_pre_n_fall
let ends[1] = read2_rww_fall
let ends[2] = read2_rwlen_fall
let ends[3] = read2_ren_fall
let ends[4] = read2_pd_fall
let ends[5] = read2_qle_fall
let ends[6] = read2_eq_rise
let ends[7] = read2_iso_rise
let ends[8] = read2_sae_fall
let read2_idle = vecmax(ends)
let read2_energy_pj = -read2_charge * vsup * 1e12
let read3_pre_n_rise = (at_read3_pre_n_rise - 85n) * 1e9
let read3_pd_rise = (at_read3_pd_rise - 85n) * 1e9
let read3_pd_fall = (at_read3_pd_fall - 85n) * 1e9
let read3_rww_rise = (at_read3_rww_rise - 85n) * 1e9
let read3_rww_fall = (at_read3_rww_fall - 85n) * 1e9
let read3_eq_fall = (at_read3_eq_fall - 85n) * 1e9
let read3_iso_fall = (at_read3_iso_fall - 85n) * 1e9
let read3_ren_rise = (at_read3_ren_rise - 85n) * 1e9
let read3_ren_fall = (at_read3_ren_fall - 85n) * 1e9
let read3_rwlen_rise = (at_read3_rwlen_rise - 85n) * 1e9
let read3_rwlen_fall = (at_read3_rwlen_fall - 85n) * 1e9
let read3_qle_rise = (at_read3_qle_rise - 85n) * 1e9
let read3_qle_fall = (at_read3_qle_fall - 85n) * 1e9
let read3_eq_rise = (at_read3_eq_rise - 85n) * 1e9
let read3_iso_rise = (at_read3_iso_rise - 85n) * 1e9
let read3_sae_fall = (at_read3_sae_fall - 85n) * 1e9
let read3_pre_n_fall = (at_read3_pre_n_fall - 85n) * 1e9
let read3_sae_start = (at_read3_sae_start - 85n) * 1e9
let read3_iso_after_eq = read3_iso_fall - read3_eq_fall
let read3_ren_after_eq = read3_ren_fall - read3_eq_fall
let read3_rwlen_after_eq = read3_rwlen_fall - read3_eq_fall
let ends = vector(9)
let ends[0] = read3_pre_n_fall
let ends[1] = read3_rww_fall
let ends[2] = read3_rwlen_fall
let ends[3] = read3_ren_fall
let ends[4] = read3_pd_fall
let ends[5] = read3_qle_fall
let ends[6] = read3_eq_rise
let ends[7] = read3_iso_rise
let ends[8] = read3_sae_fall
let read3_idle = vecmax(ends)
let read3_energy_pj = -read3_charge * vsup * 1e12
let write2_wclk_rise = (at_write2_wclk_rise - 105n) * 1e9
let write2_wclk_fall = (at_write2_wclk_fall - 105n) * 1e9
let write2_wben_rise = (at_write2_wben_rise - 105n) * 1e9
let write2_wwlen_rise = (at_write2_wwlen_rise - 105n) * 1e9
let write2_wwlen_fall = (at_write2_wwlen_fall - 105n) * 1e9
let write2_wben_fall = (at_write2_wben_fall - 105n) * 1e9
let ends = vector(2)
let ends[0] = write2_wben_fall
let ends[1] = write2_wwlen_fall
let write2_idle = vecmax(ends)
let write2_energy_pj = -write2_charge * vsup * 1e12
let refresh2_pre_n_rise = (at_refresh2_pre_n_rise - 125n) * 1e9
let refresh2_pd_rise = (at_refresh2_pd_rise - 125n) * 1e9
let refresh2_pd_fall = (at_refresh2_pd_fall - 125n) * 1e9
let refresh2_rww_rise = (at_refresh2_rww_rise - 125n) * 1e9
let refresh2_rww_fall = (at_refresh2_rww_fall - 125n) * 1e9
let refresh2_eq_fall = (at_refresh2_eq_fall - 125n) * 1e9
let refresh2_iso_fall = (at_refresh2_iso_fall - 125n) * 1e9
let refresh2_ren_rise = (at_refresh2_ren_rise - 125n) * 1e9
let refresh2_ren_fall = (at_refresh2_ren_fall - 125n) * 1e9
let refresh2_rwlen_rise = (at_refresh2_rwlen_rise - 125n) * 1e9
let refresh2_rwlen_fall = (at_refresh2_rwlen_fall - 125n) * 1e9
let refresh2_qle_rise = (at_refresh2_qle_rise - 125n) * 1e9
let refresh2_qle_fall = (at_refresh2_qle_fall - 125n) * 1e9
let refresh2_eq_rise = (at_refresh2_eq_rise - 125n) * 1e9
let refresh2_iso_rise = (at_refresh2_iso_rise - 125n) * 1e9
let refresh2_sae_fall = (at_refresh2_sae_fall - 125n) * 1e9
let refresh2_pre_n_fall = (at_refresh2_pre_n_fall - 125n) * 1e9
let refresh2_wbsel_rise = (at_refresh2_wbsel_rise - 125n) * 1e9
let refresh2_wben_rise = (at_refresh2_wben_rise - 125n) * 1e9
let refresh2_wwlen_rise = (at_refresh2_wwlen_rise - 125n) * 1e9
let refresh2_wwlen_fall = (at_refresh2_wwlen_fall - 125n) * 1e9
let refresh2_wben_fall = (at_refresh2_wben_fall - 125n) * 1e9
let refresh2_wbsel_fall = (at_refresh2_wbsel_fall - 125n) * 1e9
let refresh2_sae_start = (at_refresh2_sae_start - 125n) * 1e9
let refresh2_iso_after_eq = refresh2_iso_fall - refresh2_eq_fall
let refresh2_ren_after_eq = refresh2_ren_fall - refresh2_eq_fall
let refresh2_rwlen_after_eq = refresh2_rwlen_fall - refresh2_eq_fall
let ends = vector(12)
let ends[0] = refresh2_pre_n_fall
let ends[1] = refresh2_rww_fall
let ends[2] = refresh2_rwlen_fall
let ends[3] = refresh2_ren_fall
let ends[4] = refresh2_pd_fall
let ends[5] = refresh2_qle_fall
let ends[6] = refresh2_eq_rise
let ends[7] = refresh2_iso_rise
let ends[8] = refresh2_sae_fall
let ends[9] = refresh2_wbsel_fall
let ends[10] = refresh2_wben_fall
let ends[11] = refresh2_wwlen_fall
let refresh2_idle = vecmax(ends)
let refresh2_energy_pj = -refresh2_charge * vsup * 1e12
let read_energy_pj = read2_energy_pj
if read3_energy_pj > read_energy_pj
let read_energy_pj = read3_energy_pj
end
let idle_ns = read1_idle
if refresh1_idle > idle_ns
let idle_ns = refresh1_idle
end
if write1_idle > idle_ns
let idle_ns = write1_idle
end
if read2_idle > idle_ns
let idle_ns = read2_idle
end
if read3_idle > idle_ns
let idle_ns = read3_idle
end
if write2_idle > idle_ns
let idle_ns = write2_idle
end
if refresh2_idle > idle_ns
let idle_ns = refresh2_idle
end
let iso_after_eq_min = read1_iso_after_eq
let iso_after_eq_max = read1_iso_after_eq
let iso_after_eq_min = (refresh1_iso_after_eq lt iso_after_eq_min) * refresh1_iso_after_eq + (refresh1_iso_after_eq ge iso_after_eq_min) * iso_after_eq_min
let iso_after_eq_max = (refresh1_iso_after_eq gt iso_after_eq_max) * refresh1_iso_after_eq + (refresh1_iso_after_eq le iso_after_eq_max) * iso_after_eq_max
let iso_after_eq_min = (read2_iso_after_eq lt iso_after_eq_min) * read2_iso_after_eq + (read2_iso_after_eq ge iso_after_eq_min) * iso_after_eq_min
let iso_after_eq_max = (read2_iso_after_eq gt iso_after_eq_max) * read2_iso_after_eq + (read2_iso_after_eq le iso_after_eq_max) * iso_after_eq_max
let iso_after_eq_min = (read3_iso_after_eq lt iso_after_eq_min) * read3_iso_after_eq + (read3_iso_after_eq ge iso_after_eq_min) * iso_after_eq_min
let iso_after_eq_max = (read3_iso_after_eq gt iso_after_eq_max) * read3_iso_after_eq + (read3_iso_after_eq le iso_after_eq_max) * iso_after_eq_max
let iso_after_eq_min = (refresh2_iso_after_eq lt iso_after_eq_min) * refresh2_iso_after_eq + (refresh2_iso_after_eq ge iso_after_eq_min) * iso_after_eq_min
let iso_after_eq_max = (refresh2_iso_after_eq gt iso_after_eq_max) * refresh2_iso_after_eq + (refresh2_iso_after_eq le iso_after_eq_max) * iso_after_eq_max
let ren_after_eq_min = read1_ren_after_eq
let ren_after_eq_max = read1_ren_after_eq
let ren_after_eq_min = (refresh1_ren_after_eq lt ren_after_eq_min) * refresh1_ren_after_eq + (refresh1_ren_after_eq ge ren_after_eq_min) * ren_after_eq_min
let ren_after_eq_max = (refresh1_ren_after_eq gt ren_after_eq_max) * refresh1_ren_after_eq + (refresh1_ren_after_eq le ren_after_eq_max) * ren_after_eq_max
let ren_after_eq_min = (read2_ren_after_eq lt ren_after_eq_min) * read2_ren_after_eq + (read2_ren_after_eq ge ren_after_eq_min) * ren_after_eq_min
let ren_after_eq_max = (read2_ren_after_eq gt ren_after_eq_max) * read2_ren_after_eq + (read2_ren_after_eq le ren_after_eq_max) * ren_after_eq_max
let ren_after_eq_min = (read3_ren_after_eq lt ren_after_eq_min) * read3_ren_after_eq + (read3_ren_after_eq ge ren_after_eq_min) * ren_after_eq_min
let ren_after_eq_max = (read3_ren_after_eq gt ren_after_eq_max) * read3_ren_after_eq + (read3_ren_after_eq le ren_after_eq_max) * ren_after_eq_max
let ren_after_eq_min = (refresh2_ren_after_eq lt ren_after_eq_min) * refresh2_ren_after_eq + (refresh2_ren_after_eq ge ren_after_eq_min) * ren_after_eq_min
let ren_after_eq_max = (refresh2_ren_after_eq gt ren_after_eq_max) * refresh2_ren_after_eq + (refresh2_ren_after_eq le ren_after_eq_max) * ren_after_eq_max
let rwlen_after_eq_min = read1_rwlen_after_eq
let rwlen_after_eq_max = read1_rwlen_after_eq
let rwlen_after_eq_min = (refresh1_rwlen_after_eq lt rwlen_after_eq_min) * refresh1_rwlen_after_eq + (refresh1_rwlen_after_eq ge rwlen_after_eq_min) * rwlen_after_eq_min
let rwlen_after_eq_max = (refresh1_rwlen_after_eq gt rwlen_after_eq_max) * refresh1_rwlen_after_eq + (refresh1_rwlen_after_eq le rwlen_after_eq_max) * rwlen_after_eq_max
let rwlen_after_eq_min = (read2_rwlen_after_eq lt rwlen_after_eq_min) * read2_rwlen_after_eq + (read2_rwlen_after_eq ge rwlen_after_eq_min) * rwlen_after_eq_min
let rwlen_after_eq_max = (read2_rwlen_after_eq gt rwlen_after_eq_max) * read2_rwlen_after_eq + (read2_rwlen_after_eq le rwlen_after_eq_max) * rwlen_after_eq_max
let rwlen_after_eq_min = (read3_rwlen_after_eq lt rwlen_after_eq_min) * read3_rwlen_after_eq + (read3_rwlen_after_eq ge rwlen_after_eq_min) * rwlen_after_eq_min
let rwlen_after_eq_max = (read3_rwlen_after_eq gt rwlen_after_eq_max) * read3_rwlen_after_eq + (read3_rwlen_after_eq le rwlen_after_eq_max) * rwlen_after_eq_max
let rwlen_after_eq_min = (refresh2_rwlen_after_eq lt rwlen_after_eq_min) * refresh2_rwlen_after_eq + (refresh2_rwlen_after_eq ge rwlen_after_eq_min) * rwlen_after_eq_min
let rwlen_after_eq_max = (refresh2_rwlen_after_eq gt rwlen_after_eq_max) * refresh2_rwlen_after_eq + (refresh2_rwlen_after_eq le rwlen_after_eq_max) * rwlen_after_eq_max
let wclk_idle_max_v = read1_wclk_max
let wclk_idle_max_v = (refresh1_wclk_max gt wclk_idle_max_v) * refresh1_wclk_max + (refresh1_wclk_max le wclk_idle_max_v) * wclk_idle_max_v
let wclk_idle_max_v = (read2_wclk_max gt wclk_idle_max_v) * read2_wclk_max + (read2_wclk_max le wclk_idle_max_v) * wclk_idle_max_v
let wclk_idle_max_v = (read3_wclk_max gt wclk_idle_max_v) * read3_wclk_max + (read3_wclk_max le wclk_idle_max_v) * wclk_idle_max_v
let wclk_idle_max_v = (refresh2_wclk_max gt wclk_idle_max_v) * refresh2_wclk_max + (refresh2_wclk_max le wclk_idle_max_v) * wclk_idle_max_v
let capture_errors = (dq_write1 lt half) + (dq_read3 lt half) + (dq_write2 gt half) + (dq_refresh2 gt half)
print read_energy_pj idle_ns capture_errors wclk_idle_max_v
print iso_after_eq_min iso_after_eq_max ren_after_eq_min ren_after_eq_max rwlen_after_eq_min rwlen_after_eq_max
print read1_pre_n_rise read1_pd_rise read1_pd_fall read1_rww_rise read1_rww_fall read1_eq_fall read1_iso_fall read1_ren_rise
print read1_ren_fall read1_rwlen_rise read1_rwlen_fall read1_qle_rise read1_qle_fall read1_eq_rise read1_iso_rise read1_sae_fall
print read1_pre_n_fall read1_sae_start read1_iso_after_eq read1_ren_after_eq read1_rwlen_after_eq read1_idle read1_energy_pj refresh1_pre_n_rise
print refresh1_pd_rise refresh1_pd_fall refresh1_rww_rise refresh1_rww_fall refresh1_eq_fall refresh1_iso_fall refresh1_ren_rise refresh1_ren_fall
print refresh1_rwlen_rise refresh1_rwlen_fall refresh1_qle_rise refresh1_qle_fall refresh1_eq_rise refresh1_iso_rise refresh1_sae_fall refresh1_pre_n_fall
print refresh1_wbsel_rise refresh1_wben_rise refresh1_wwlen_rise refresh1_wwlen_fall refresh1_wben_fall refresh1_wbsel_fall refresh1_sae_start refresh1_iso_after_eq
print refresh1_ren_after_eq refresh1_rwlen_after_eq refresh1_idle refresh1_energy_pj write1_wclk_rise write1_wclk_fall write1_wben_rise write1_wwlen_rise
print write1_wwlen_fall write1_wben_fall write1_idle write1_energy_pj read2_pre_n_rise read2_pd_rise read2_pd_fall read2_rww_rise
print read2_rww_fall read2_eq_fall read2_iso_fall read2_ren_rise read2_ren_fall read2_rwlen_rise read2_rwlen_fall read2_qle_rise
print read2_qle_fall read2_eq_rise read2_iso_rise read2_sae_fall read2_pre_n_fall read2_sae_start read2_iso_after_eq read2_ren_after_eq
print read2_rwlen_after_eq read2_idle read2_energy_pj read3_pre_n_rise read3_pd_rise read3_pd_fall read3_rww_rise read3_rww_fall
print read3_eq_fall read3_iso_fall read3_ren_rise read3_ren_fall read3_rwlen_rise read3_rwlen_fall read3_qle_rise read3_qle_fall
print read3_eq_rise read3_iso_rise read3_sae_fall read3_pre_n_fall read3_sae_start read3_iso_after_eq read3_ren_after_eq read3_rwlen_after_eq
print read3_idle read3_energy_pj write2_wclk_rise write2_wclk_fall write2_wben_rise write2_wwlen_rise write2_wwlen_fall write2_wben_fall
print write2_idle write2_energy_pj refresh2_pre_n_rise refresh2_pd_rise refresh2_pd_fall refresh2_rww_rise refresh2_rww_fall refresh2_eq_fall
print refresh2_iso_fall refresh2_ren_rise refresh2_ren_fall refresh2_rwlen_rise refresh2_rwlen_fall refresh2_qle_rise refresh2_qle_fall refresh2_eq_rise
print refresh2_iso_rise refresh2_sae_fall refresh2_pre_n_fall refresh2_wbsel_rise refresh2_wben_rise refresh2_wwlen_rise refresh2_wwlen_fall refresh2_wben_fall
print refresh2_wbsel_fall refresh2_sae_start refresh2_iso_after_eq refresh2_ren_after_eq refresh2_rwlen_after_eq refresh2_idle refresh2_energy_pj
.endc

.end
