* timing block testbench

* other corners change vsup, the .lib section and .temp together:
* ss 1.62 V 0 C, ff 1.98 V 70 C, sf 1.62 V 70 C, fs 1.62 V 0 C
.param vsup=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.include ../../spice/timing.spice
.option seed=1

* supply and clock
VDD vdd 0 {vsup}
VSS vss 0 0
VCLK clk_source 0 pulse(0 {vsup} 4.925n 150p 150p 9.85n 20n)
RCLK clk_source clk 100

* read, refresh, write, read, write, refresh with inputs changing 0.5 ns after each edge
VWE we_source 0 pwl(0n 0 25.425n 0 25.575n {vsup} 45.425n {vsup} 45.575n 0 65.425n 0 65.575n {vsup} 85.425n {vsup} 85.575n 0)
RWE we_source we 100
VRF rf_source 0 pwl(0n 0 5.425n 0 5.575n {vsup} 45.425n {vsup} 45.575n 0 85.425n 0 85.575n {vsup} 105.425n {vsup} 105.575n 0)
RRF rf_source rf 100
VA3 a3_source 0 pwl(0n {vsup} 5.425n {vsup} 5.575n 0 25.425n 0 25.575n {vsup} 45.425n {vsup} 45.575n 0 65.425n 0 65.575n {vsup} 85.425n {vsup} 85.575n 0)
RA3 a3_source a3 100
VA2 a2_source 0 pwl(0n 0 5.425n 0 5.575n {vsup} 45.425n {vsup} 45.575n 0 85.425n 0 85.575n {vsup} 105.425n {vsup} 105.575n 0)
RA2 a2_source a2 100
VA1 a1_source 0 pwl(0n {vsup} 5.425n {vsup} 5.575n 0 45.425n 0 45.575n {vsup} 65.425n {vsup} 65.575n 0 85.425n 0 85.575n {vsup} 105.425n {vsup} 105.575n 0)
RA1 a1_source a1 100
VA0 a0_source 0 pwl(0n 0 5.425n 0 5.575n {vsup} 25.425n {vsup} 25.575n 0 45.425n 0 45.575n {vsup} 85.425n {vsup} 85.575n 0)
RA0 a0_source a0 100

XTIMING clk we rf a3 a2 a1 a0 areg3 areg2 areg1 areg0 pre_n pd eq sae iso ren rww rwlen wwlen wben wbsel qle wclk vdd vss timing

* output loads
CPRE_N pre_n 0 150f
CEQ eq 0 100f
CISO iso 0 100f
CPD pd 0 100f
CSAE sae 0 80f
CQLE qle 0 60f
CREN ren 0 250f
CRWW rww 0 10f
CRWLEN rwlen 0 10f
CWWLEN wwlen 0 10f
CWBEN wben 0 60f
CWBSEL wbsel 0 60f
CWCLK wclk 0 60f
CAREG3 areg3 0 10f
CAREG2 areg2 0 10f
CAREG1 areg1 0 10f
CAREG0 areg0 0 10f

.control
set num_threads=1
tran 5p 127n
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
* edge times
meas tran clk1 when v(clk)=$&half rise=1
meas tran clk2 when v(clk)=$&half rise=2
meas tran clk3 when v(clk)=$&half rise=3
meas tran clk4 when v(clk)=$&half rise=4
meas tran clk5 when v(clk)=$&half rise=5
meas tran clk6 when v(clk)=$&half rise=6
meas tran at_read1_pre_n_rise when v(pre_n)=$&half rise=1 td=5n
meas tran at_read1_pre_n_fall when v(pre_n)=$&half fall=1 td=5n
meas tran at_read1_rww_rise when v(rww)=$&half rise=1 td=5n
meas tran at_read1_rww_fall when v(rww)=$&half fall=1 td=5n
meas tran at_read1_rwlen_rise when v(rwlen)=$&half rise=1 td=5n
meas tran at_read1_rwlen_fall when v(rwlen)=$&half fall=1 td=5n
meas tran at_read1_ren_rise when v(ren)=$&half rise=1 td=5n
meas tran at_read1_ren_fall when v(ren)=$&half fall=1 td=5n
meas tran at_read1_pd_rise when v(pd)=$&half rise=1 td=5n
meas tran at_read1_pd_fall when v(pd)=$&half fall=1 td=5n
meas tran at_read1_qle_rise when v(qle)=$&half rise=1 td=5n
meas tran at_read1_qle_fall when v(qle)=$&half fall=1 td=5n
meas tran at_read1_eq_fall when v(eq)=$&half fall=1 td=5n
meas tran at_read1_eq_rise when v(eq)=$&half rise=1 td=5n
meas tran at_read1_iso_fall when v(iso)=$&half fall=1 td=5n
meas tran at_read1_iso_rise when v(iso)=$&half rise=1 td=5n
meas tran at_read1_sae_start when v(sae)=0.1 rise=1 td=5n
meas tran at_read1_sae_at_0v75 when v(sae)=0.75 rise=1 td=5n
meas tran at_read1_sae_full when v(sae)=$&high rise=1 td=5n
meas tran at_read1_sae_fall when v(sae)=$&half fall=1 td=5n
meas tran at_refresh1_pre_n_rise when v(pre_n)=$&half rise=1 td=25n
meas tran at_refresh1_pre_n_fall when v(pre_n)=$&half fall=1 td=25n
meas tran at_refresh1_rww_rise when v(rww)=$&half rise=1 td=25n
meas tran at_refresh1_rww_fall when v(rww)=$&half fall=1 td=25n
meas tran at_refresh1_rwlen_rise when v(rwlen)=$&half rise=1 td=25n
meas tran at_refresh1_rwlen_fall when v(rwlen)=$&half fall=1 td=25n
meas tran at_refresh1_ren_rise when v(ren)=$&half rise=1 td=25n
meas tran at_refresh1_ren_fall when v(ren)=$&half fall=1 td=25n
meas tran at_refresh1_pd_rise when v(pd)=$&half rise=1 td=25n
meas tran at_refresh1_pd_fall when v(pd)=$&half fall=1 td=25n
meas tran at_refresh1_qle_rise when v(qle)=$&half rise=1 td=25n
meas tran at_refresh1_qle_fall when v(qle)=$&half fall=1 td=25n
meas tran at_refresh1_eq_fall when v(eq)=$&half fall=1 td=25n
meas tran at_refresh1_eq_rise when v(eq)=$&half rise=1 td=25n
meas tran at_refresh1_iso_fall when v(iso)=$&half fall=1 td=25n
meas tran at_refresh1_iso_rise when v(iso)=$&half rise=1 td=25n
meas tran at_refresh1_sae_start when v(sae)=0.1 rise=1 td=25n
meas tran at_refresh1_sae_at_0v75 when v(sae)=0.75 rise=1 td=25n
meas tran at_refresh1_sae_full when v(sae)=$&high rise=1 td=25n
meas tran at_refresh1_sae_fall when v(sae)=$&half fall=1 td=25n
meas tran at_refresh1_wbsel_rise when v(wbsel)=$&half rise=1 td=25n
meas tran at_refresh1_wbsel_fall when v(wbsel)=$&half fall=1 td=25n
meas tran at_refresh1_wben_rise when v(wben)=$&half rise=1 td=25n
meas tran at_refresh1_wben_fall when v(wben)=$&half fall=1 td=25n
meas tran at_refresh1_wwlen_rise when v(wwlen)=$&half rise=1 td=25n
meas tran at_refresh1_wwlen_fall when v(wwlen)=$&half fall=1 td=25n
meas tran at_refresh1_areg0 when v(areg0)=$&half rise=1 td=25n
meas tran at_write1_wben_rise when v(wben)=$&half rise=1 td=45n
meas tran at_write1_wben_fall when v(wben)=$&half fall=1 td=45n
meas tran at_write1_wwlen_rise when v(wwlen)=$&half rise=1 td=45n
meas tran at_write1_wwlen_fall when v(wwlen)=$&half fall=1 td=45n
meas tran at_write1_areg0 when v(areg0)=$&half fall=1 td=45n
meas tran at_read2_pre_n_rise when v(pre_n)=$&half rise=1 td=65n
meas tran at_read2_pre_n_fall when v(pre_n)=$&half fall=1 td=65n
meas tran at_read2_rww_rise when v(rww)=$&half rise=1 td=65n
meas tran at_read2_rww_fall when v(rww)=$&half fall=1 td=65n
meas tran at_read2_rwlen_rise when v(rwlen)=$&half rise=1 td=65n
meas tran at_read2_rwlen_fall when v(rwlen)=$&half fall=1 td=65n
meas tran at_read2_ren_rise when v(ren)=$&half rise=1 td=65n
meas tran at_read2_ren_fall when v(ren)=$&half fall=1 td=65n
meas tran at_read2_pd_rise when v(pd)=$&half rise=1 td=65n
meas tran at_read2_pd_fall when v(pd)=$&half fall=1 td=65n
meas tran at_read2_qle_rise when v(qle)=$&half rise=1 td=65n
meas tran at_read2_qle_fall when v(qle)=$&half fall=1 td=65n
meas tran at_read2_eq_fall when v(eq)=$&half fall=1 td=65n
meas tran at_read2_eq_rise when v(eq)=$&half rise=1 td=65n
meas tran at_read2_iso_fall when v(iso)=$&half fall=1 td=65n
meas tran at_read2_iso_rise when v(iso)=$&half rise=1 td=65n
meas tran at_read2_sae_start when v(sae)=0.1 rise=1 td=65n
meas tran at_read2_sae_at_0v75 when v(sae)=0.75 rise=1 td=65n
meas tran at_read2_sae_full when v(sae)=$&high rise=1 td=65n
meas tran at_read2_sae_fall when v(sae)=$&half fall=1 td=65n
meas tran at_read2_areg0 when v(areg0)=$&half rise=1 td=65n
meas tran at_write2_wben_rise when v(wben)=$&half rise=1 td=85n
meas tran at_write2_wben_fall when v(wben)=$&half fall=1 td=85n
meas tran at_write2_wwlen_rise when v(wwlen)=$&half rise=1 td=85n
meas tran at_write2_wwlen_fall when v(wwlen)=$&half fall=1 td=85n
meas tran at_refresh2_pre_n_rise when v(pre_n)=$&half rise=1 td=105n
meas tran at_refresh2_pre_n_fall when v(pre_n)=$&half fall=1 td=105n
meas tran at_refresh2_rww_rise when v(rww)=$&half rise=1 td=105n
meas tran at_refresh2_rww_fall when v(rww)=$&half fall=1 td=105n
meas tran at_refresh2_rwlen_rise when v(rwlen)=$&half rise=1 td=105n
meas tran at_refresh2_rwlen_fall when v(rwlen)=$&half fall=1 td=105n
meas tran at_refresh2_ren_rise when v(ren)=$&half rise=1 td=105n
meas tran at_refresh2_ren_fall when v(ren)=$&half fall=1 td=105n
meas tran at_refresh2_pd_rise when v(pd)=$&half rise=1 td=105n
meas tran at_refresh2_pd_fall when v(pd)=$&half fall=1 td=105n
meas tran at_refresh2_qle_rise when v(qle)=$&half rise=1 td=105n
meas tran at_refresh2_qle_fall when v(qle)=$&half fall=1 td=105n
meas tran at_refresh2_eq_fall when v(eq)=$&half fall=1 td=105n
meas tran at_refresh2_eq_rise when v(eq)=$&half rise=1 td=105n
meas tran at_refresh2_iso_fall when v(iso)=$&half fall=1 td=105n
meas tran at_refresh2_iso_rise when v(iso)=$&half rise=1 td=105n
meas tran at_refresh2_sae_start when v(sae)=0.1 rise=1 td=105n
meas tran at_refresh2_sae_at_0v75 when v(sae)=0.75 rise=1 td=105n
meas tran at_refresh2_sae_full when v(sae)=$&high rise=1 td=105n
meas tran at_refresh2_sae_fall when v(sae)=$&half fall=1 td=105n
meas tran at_refresh2_wbsel_rise when v(wbsel)=$&half rise=1 td=105n
meas tran at_refresh2_wbsel_fall when v(wbsel)=$&half fall=1 td=105n
meas tran at_refresh2_wben_rise when v(wben)=$&half rise=1 td=105n
meas tran at_refresh2_wben_fall when v(wben)=$&half fall=1 td=105n
meas tran at_refresh2_wwlen_rise when v(wwlen)=$&half rise=1 td=105n
meas tran at_refresh2_wwlen_fall when v(wwlen)=$&half fall=1 td=105n
meas tran at_refresh2_areg0 when v(areg0)=$&half fall=1 td=105n
* outputs that must stay idle
meas tran read1_wbsel_max max v(wbsel) from=5n to=24.9n
meas tran read1_wben_max max v(wben) from=5n to=24.9n
meas tran read1_wwlen_max max v(wwlen) from=5n to=24.9n
meas tran write1_pre_n_max max v(pre_n) from=45n to=64.9n
meas tran write1_pd_max max v(pd) from=45n to=64.9n
meas tran write1_eq_min min v(eq) from=45n to=64.9n
meas tran write1_sae_max max v(sae) from=45n to=64.9n
meas tran write1_iso_min min v(iso) from=45n to=64.9n
meas tran write1_ren_max max v(ren) from=45n to=64.9n
meas tran write1_rww_max max v(rww) from=45n to=64.9n
meas tran write1_rwlen_max max v(rwlen) from=45n to=64.9n
meas tran write1_wbsel_max max v(wbsel) from=45n to=64.9n
meas tran write1_qle_max max v(qle) from=45n to=64.9n
meas tran read2_wbsel_max max v(wbsel) from=65n to=84.9n
meas tran read2_wben_max max v(wben) from=65n to=84.9n
meas tran read2_wwlen_max max v(wwlen) from=65n to=84.9n
meas tran write2_pre_n_max max v(pre_n) from=85n to=104.9n
meas tran write2_pd_max max v(pd) from=85n to=104.9n
meas tran write2_eq_min min v(eq) from=85n to=104.9n
meas tran write2_sae_max max v(sae) from=85n to=104.9n
meas tran write2_iso_min min v(iso) from=85n to=104.9n
meas tran write2_ren_max max v(ren) from=85n to=104.9n
meas tran write2_rww_max max v(rww) from=85n to=104.9n
meas tran write2_rwlen_max max v(rwlen) from=85n to=104.9n
meas tran write2_wbsel_max max v(wbsel) from=85n to=104.9n
meas tran write2_qle_max max v(qle) from=85n to=104.9n
meas tran start_pre_n_max max v(pre_n) from=0.1n to=4.9n
meas tran start_pd_max max v(pd) from=0.1n to=4.9n
meas tran start_eq_min min v(eq) from=0.1n to=4.9n
meas tran start_sae_max max v(sae) from=0.1n to=4.9n
meas tran start_iso_min min v(iso) from=0.1n to=4.9n
meas tran start_ren_max max v(ren) from=0.1n to=4.9n
meas tran start_rww_max max v(rww) from=0.1n to=4.9n
meas tran start_rwlen_max max v(rwlen) from=0.1n to=4.9n
meas tran start_wwlen_max max v(wwlen) from=0.1n to=4.9n
meas tran start_wben_max max v(wben) from=0.1n to=4.9n
meas tran start_wbsel_max max v(wbsel) from=0.1n to=4.9n
meas tran start_qle_max max v(qle) from=0.1n to=4.9n
* 10-90% edges of the first read, the first refresh and the first write
meas tran slew_pre_n_rise trig v(pre_n) val=$&low rise=1 td=5n targ v(pre_n) val=$&high rise=1 td=5n
meas tran slew_pre_n_fall trig v(pre_n) val=$&high fall=1 td=5n targ v(pre_n) val=$&low fall=1 td=5n
meas tran slew_rww_rise trig v(rww) val=$&low rise=1 td=5n targ v(rww) val=$&high rise=1 td=5n
meas tran slew_rww_fall trig v(rww) val=$&high fall=1 td=5n targ v(rww) val=$&low fall=1 td=5n
meas tran slew_rwlen_rise trig v(rwlen) val=$&low rise=1 td=5n targ v(rwlen) val=$&high rise=1 td=5n
meas tran slew_rwlen_fall trig v(rwlen) val=$&high fall=1 td=5n targ v(rwlen) val=$&low fall=1 td=5n
meas tran slew_ren_rise trig v(ren) val=$&low rise=1 td=5n targ v(ren) val=$&high rise=1 td=5n
meas tran slew_ren_fall trig v(ren) val=$&high fall=1 td=5n targ v(ren) val=$&low fall=1 td=5n
meas tran slew_pd_rise trig v(pd) val=$&low rise=1 td=5n targ v(pd) val=$&high rise=1 td=5n
meas tran slew_pd_fall trig v(pd) val=$&high fall=1 td=5n targ v(pd) val=$&low fall=1 td=5n
meas tran slew_qle_rise trig v(qle) val=$&low rise=1 td=5n targ v(qle) val=$&high rise=1 td=5n
meas tran slew_qle_fall trig v(qle) val=$&high fall=1 td=5n targ v(qle) val=$&low fall=1 td=5n
meas tran slew_eq_fall trig v(eq) val=$&high fall=1 td=5n targ v(eq) val=$&low fall=1 td=5n
meas tran slew_eq_rise trig v(eq) val=$&low rise=1 td=5n targ v(eq) val=$&high rise=1 td=5n
meas tran slew_iso_fall trig v(iso) val=$&high fall=1 td=5n targ v(iso) val=$&low fall=1 td=5n
meas tran slew_iso_rise trig v(iso) val=$&low rise=1 td=5n targ v(iso) val=$&high rise=1 td=5n
meas tran slew_sae_fall trig v(sae) val=$&high fall=1 td=5n targ v(sae) val=$&low fall=1 td=5n
meas tran slew_wbsel_rise trig v(wbsel) val=$&low rise=1 td=25n targ v(wbsel) val=$&high rise=1 td=25n
meas tran slew_wbsel_fall trig v(wbsel) val=$&high fall=1 td=25n targ v(wbsel) val=$&low fall=1 td=25n
meas tran slew_wben_rise trig v(wben) val=$&low rise=1 td=25n targ v(wben) val=$&high rise=1 td=25n
meas tran slew_wben_fall trig v(wben) val=$&high fall=1 td=25n targ v(wben) val=$&low fall=1 td=25n
meas tran slew_wwlen_rise trig v(wwlen) val=$&low rise=1 td=25n targ v(wwlen) val=$&high rise=1 td=25n
meas tran slew_wwlen_fall trig v(wwlen) val=$&high fall=1 td=25n targ v(wwlen) val=$&low fall=1 td=25n
meas tran slew_write_wben_rise trig v(wben) val=$&low rise=1 td=45n targ v(wben) val=$&high rise=1 td=45n
meas tran slew_write_wben_fall trig v(wben) val=$&high fall=1 td=45n targ v(wben) val=$&low fall=1 td=45n
meas tran slew_write_wwlen_rise trig v(wwlen) val=$&low rise=1 td=45n targ v(wwlen) val=$&high rise=1 td=45n
meas tran slew_write_wwlen_fall trig v(wwlen) val=$&high fall=1 td=45n targ v(wwlen) val=$&low fall=1 td=45n
meas tran sae_slope_time trig v(sae) val=0.25 rise=1 td=5n targ v(sae) val=0.75 rise=1 td=5n
echo
* times in ns from the clock edge of each cycle
let read1_pre_n_rise = (at_read1_pre_n_rise - clk1) * 1e9
print read1_pre_n_rise
let read1_pre_n_fall = (at_read1_pre_n_fall - clk1) * 1e9
print read1_pre_n_fall
let read1_rww_rise = (at_read1_rww_rise - clk1) * 1e9
print read1_rww_rise
let read1_rww_fall = (at_read1_rww_fall - clk1) * 1e9
print read1_rww_fall
let read1_rwlen_rise = (at_read1_rwlen_rise - clk1) * 1e9
print read1_rwlen_rise
let read1_rwlen_fall = (at_read1_rwlen_fall - clk1) * 1e9
print read1_rwlen_fall
let read1_ren_rise = (at_read1_ren_rise - clk1) * 1e9
print read1_ren_rise
let read1_ren_fall = (at_read1_ren_fall - clk1) * 1e9
print read1_ren_fall
let read1_pd_rise = (at_read1_pd_rise - clk1) * 1e9
print read1_pd_rise
let read1_pd_fall = (at_read1_pd_fall - clk1) * 1e9
print read1_pd_fall
let read1_qle_rise = (at_read1_qle_rise - clk1) * 1e9
print read1_qle_rise
let read1_qle_fall = (at_read1_qle_fall - clk1) * 1e9
print read1_qle_fall
let read1_eq_fall = (at_read1_eq_fall - clk1) * 1e9
print read1_eq_fall
let read1_eq_rise = (at_read1_eq_rise - clk1) * 1e9
print read1_eq_rise
let read1_iso_fall = (at_read1_iso_fall - clk1) * 1e9
print read1_iso_fall
let read1_iso_rise = (at_read1_iso_rise - clk1) * 1e9
print read1_iso_rise
let read1_sae_start = (at_read1_sae_start - clk1) * 1e9
print read1_sae_start
let read1_sae_at_0v75 = (at_read1_sae_at_0v75 - clk1) * 1e9
print read1_sae_at_0v75
let read1_sae_full = (at_read1_sae_full - clk1) * 1e9
print read1_sae_full
let read1_sae_fall = (at_read1_sae_fall - clk1) * 1e9
print read1_sae_fall
let refresh1_pre_n_rise = (at_refresh1_pre_n_rise - clk2) * 1e9
print refresh1_pre_n_rise
let refresh1_pre_n_fall = (at_refresh1_pre_n_fall - clk2) * 1e9
print refresh1_pre_n_fall
let refresh1_rww_rise = (at_refresh1_rww_rise - clk2) * 1e9
print refresh1_rww_rise
let refresh1_rww_fall = (at_refresh1_rww_fall - clk2) * 1e9
print refresh1_rww_fall
let refresh1_rwlen_rise = (at_refresh1_rwlen_rise - clk2) * 1e9
print refresh1_rwlen_rise
let refresh1_rwlen_fall = (at_refresh1_rwlen_fall - clk2) * 1e9
print refresh1_rwlen_fall
let refresh1_ren_rise = (at_refresh1_ren_rise - clk2) * 1e9
print refresh1_ren_rise
let refresh1_ren_fall = (at_refresh1_ren_fall - clk2) * 1e9
print refresh1_ren_fall
let refresh1_pd_rise = (at_refresh1_pd_rise - clk2) * 1e9
print refresh1_pd_rise
let refresh1_pd_fall = (at_refresh1_pd_fall - clk2) * 1e9
print refresh1_pd_fall
let refresh1_qle_rise = (at_refresh1_qle_rise - clk2) * 1e9
print refresh1_qle_rise
let refresh1_qle_fall = (at_refresh1_qle_fall - clk2) * 1e9
print refresh1_qle_fall
let refresh1_eq_fall = (at_refresh1_eq_fall - clk2) * 1e9
print refresh1_eq_fall
let refresh1_eq_rise = (at_refresh1_eq_rise - clk2) * 1e9
print refresh1_eq_rise
let refresh1_iso_fall = (at_refresh1_iso_fall - clk2) * 1e9
print refresh1_iso_fall
let refresh1_iso_rise = (at_refresh1_iso_rise - clk2) * 1e9
print refresh1_iso_rise
let refresh1_sae_start = (at_refresh1_sae_start - clk2) * 1e9
print refresh1_sae_start
let refresh1_sae_at_0v75 = (at_refresh1_sae_at_0v75 - clk2) * 1e9
print refresh1_sae_at_0v75
let refresh1_sae_full = (at_refresh1_sae_full - clk2) * 1e9
print refresh1_sae_full
let refresh1_sae_fall = (at_refresh1_sae_fall - clk2) * 1e9
print refresh1_sae_fall
let refresh1_wbsel_rise = (at_refresh1_wbsel_rise - clk2) * 1e9
print refresh1_wbsel_rise
let refresh1_wbsel_fall = (at_refresh1_wbsel_fall - clk2) * 1e9
print refresh1_wbsel_fall
let refresh1_wben_rise = (at_refresh1_wben_rise - clk2) * 1e9
print refresh1_wben_rise
let refresh1_wben_fall = (at_refresh1_wben_fall - clk2) * 1e9
print refresh1_wben_fall
let refresh1_wwlen_rise = (at_refresh1_wwlen_rise - clk2) * 1e9
print refresh1_wwlen_rise
let refresh1_wwlen_fall = (at_refresh1_wwlen_fall - clk2) * 1e9
print refresh1_wwlen_fall
let refresh1_areg0 = (at_refresh1_areg0 - clk2) * 1e9
print refresh1_areg0
let write1_wben_rise = (at_write1_wben_rise - clk3) * 1e9
print write1_wben_rise
let write1_wben_fall = (at_write1_wben_fall - clk3) * 1e9
print write1_wben_fall
let write1_wwlen_rise = (at_write1_wwlen_rise - clk3) * 1e9
print write1_wwlen_rise
let write1_wwlen_fall = (at_write1_wwlen_fall - clk3) * 1e9
print write1_wwlen_fall
let write1_areg0 = (at_write1_areg0 - clk3) * 1e9
print write1_areg0
let read2_pre_n_rise = (at_read2_pre_n_rise - clk4) * 1e9
print read2_pre_n_rise
let read2_pre_n_fall = (at_read2_pre_n_fall - clk4) * 1e9
print read2_pre_n_fall
let read2_rww_rise = (at_read2_rww_rise - clk4) * 1e9
print read2_rww_rise
let read2_rww_fall = (at_read2_rww_fall - clk4) * 1e9
print read2_rww_fall
let read2_rwlen_rise = (at_read2_rwlen_rise - clk4) * 1e9
print read2_rwlen_rise
let read2_rwlen_fall = (at_read2_rwlen_fall - clk4) * 1e9
print read2_rwlen_fall
let read2_ren_rise = (at_read2_ren_rise - clk4) * 1e9
print read2_ren_rise
let read2_ren_fall = (at_read2_ren_fall - clk4) * 1e9
print read2_ren_fall
let read2_pd_rise = (at_read2_pd_rise - clk4) * 1e9
print read2_pd_rise
let read2_pd_fall = (at_read2_pd_fall - clk4) * 1e9
print read2_pd_fall
let read2_qle_rise = (at_read2_qle_rise - clk4) * 1e9
print read2_qle_rise
let read2_qle_fall = (at_read2_qle_fall - clk4) * 1e9
print read2_qle_fall
let read2_eq_fall = (at_read2_eq_fall - clk4) * 1e9
print read2_eq_fall
let read2_eq_rise = (at_read2_eq_rise - clk4) * 1e9
print read2_eq_rise
let read2_iso_fall = (at_read2_iso_fall - clk4) * 1e9
print read2_iso_fall
let read2_iso_rise = (at_read2_iso_rise - clk4) * 1e9
print read2_iso_rise
let read2_sae_start = (at_read2_sae_start - clk4) * 1e9
print read2_sae_start
let read2_sae_at_0v75 = (at_read2_sae_at_0v75 - clk4) * 1e9
print read2_sae_at_0v75
let read2_sae_full = (at_read2_sae_full - clk4) * 1e9
print read2_sae_full
let read2_sae_fall = (at_read2_sae_fall - clk4) * 1e9
print read2_sae_fall
let read2_areg0 = (at_read2_areg0 - clk4) * 1e9
print read2_areg0
let write2_wben_rise = (at_write2_wben_rise - clk5) * 1e9
print write2_wben_rise
let write2_wben_fall = (at_write2_wben_fall - clk5) * 1e9
print write2_wben_fall
let write2_wwlen_rise = (at_write2_wwlen_rise - clk5) * 1e9
print write2_wwlen_rise
let write2_wwlen_fall = (at_write2_wwlen_fall - clk5) * 1e9
print write2_wwlen_fall
let refresh2_pre_n_rise = (at_refresh2_pre_n_rise - clk6) * 1e9
print refresh2_pre_n_rise
let refresh2_pre_n_fall = (at_refresh2_pre_n_fall - clk6) * 1e9
print refresh2_pre_n_fall
let refresh2_rww_rise = (at_refresh2_rww_rise - clk6) * 1e9
print refresh2_rww_rise
let refresh2_rww_fall = (at_refresh2_rww_fall - clk6) * 1e9
print refresh2_rww_fall
let refresh2_rwlen_rise = (at_refresh2_rwlen_rise - clk6) * 1e9
print refresh2_rwlen_rise
let refresh2_rwlen_fall = (at_refresh2_rwlen_fall - clk6) * 1e9
print refresh2_rwlen_fall
let refresh2_ren_rise = (at_refresh2_ren_rise - clk6) * 1e9
print refresh2_ren_rise
let refresh2_ren_fall = (at_refresh2_ren_fall - clk6) * 1e9
print refresh2_ren_fall
let refresh2_pd_rise = (at_refresh2_pd_rise - clk6) * 1e9
print refresh2_pd_rise
let refresh2_pd_fall = (at_refresh2_pd_fall - clk6) * 1e9
print refresh2_pd_fall
let refresh2_qle_rise = (at_refresh2_qle_rise - clk6) * 1e9
print refresh2_qle_rise
let refresh2_qle_fall = (at_refresh2_qle_fall - clk6) * 1e9
print refresh2_qle_fall
let refresh2_eq_fall = (at_refresh2_eq_fall - clk6) * 1e9
print refresh2_eq_fall
let refresh2_eq_rise = (at_refresh2_eq_rise - clk6) * 1e9
print refresh2_eq_rise
let refresh2_iso_fall = (at_refresh2_iso_fall - clk6) * 1e9
print refresh2_iso_fall
let refresh2_iso_rise = (at_refresh2_iso_rise - clk6) * 1e9
print refresh2_iso_rise
let refresh2_sae_start = (at_refresh2_sae_start - clk6) * 1e9
print refresh2_sae_start
let refresh2_sae_at_0v75 = (at_refresh2_sae_at_0v75 - clk6) * 1e9
print refresh2_sae_at_0v75
let refresh2_sae_full = (at_refresh2_sae_full - clk6) * 1e9
print refresh2_sae_full
let refresh2_sae_fall = (at_refresh2_sae_fall - clk6) * 1e9
print refresh2_sae_fall
let refresh2_wbsel_rise = (at_refresh2_wbsel_rise - clk6) * 1e9
print refresh2_wbsel_rise
let refresh2_wbsel_fall = (at_refresh2_wbsel_fall - clk6) * 1e9
print refresh2_wbsel_fall
let refresh2_wben_rise = (at_refresh2_wben_rise - clk6) * 1e9
print refresh2_wben_rise
let refresh2_wben_fall = (at_refresh2_wben_fall - clk6) * 1e9
print refresh2_wben_fall
let refresh2_wwlen_rise = (at_refresh2_wwlen_rise - clk6) * 1e9
print refresh2_wwlen_rise
let refresh2_wwlen_fall = (at_refresh2_wwlen_fall - clk6) * 1e9
print refresh2_wwlen_fall
let refresh2_areg0 = (at_refresh2_areg0 - clk6) * 1e9
print refresh2_areg0
* last output back to idle in each cycle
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
let read1_end = vecmax(ends)
print read1_end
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
let refresh1_end = vecmax(ends)
print refresh1_end
let ends = vector(2)
let ends[0] = write1_wben_fall
let ends[1] = write1_wwlen_fall
let write1_end = vecmax(ends)
print write1_end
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
let read2_end = vecmax(ends)
print read2_end
let ends = vector(2)
let ends[0] = write2_wben_fall
let ends[1] = write2_wwlen_fall
let write2_end = vecmax(ends)
print write2_end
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
let refresh2_end = vecmax(ends)
print refresh2_end
* largest excursion of idle outputs, V
print read1_wbsel_max
print read1_wben_max
print read1_wwlen_max
print write1_pre_n_max
print write1_pd_max
print write1_eq_min
print write1_sae_max
print write1_iso_min
print write1_ren_max
print write1_rww_max
print write1_rwlen_max
print write1_wbsel_max
print write1_qle_max
print read2_wbsel_max
print read2_wben_max
print read2_wwlen_max
print write2_pre_n_max
print write2_pd_max
print write2_eq_min
print write2_sae_max
print write2_iso_min
print write2_ren_max
print write2_rww_max
print write2_rwlen_max
print write2_wbsel_max
print write2_qle_max
print start_pre_n_max
print start_pd_max
print start_eq_min
print start_sae_max
print start_iso_min
print start_ren_max
print start_rww_max
print start_rwlen_max
print start_wwlen_max
print start_wben_max
print start_wbsel_max
print start_qle_max
* 10-90% edges, ns
let slew_pre_n_rise_ns = slew_pre_n_rise * 1e9
print slew_pre_n_rise_ns
let slew_pre_n_fall_ns = slew_pre_n_fall * 1e9
print slew_pre_n_fall_ns
let slew_rww_rise_ns = slew_rww_rise * 1e9
print slew_rww_rise_ns
let slew_rww_fall_ns = slew_rww_fall * 1e9
print slew_rww_fall_ns
let slew_rwlen_rise_ns = slew_rwlen_rise * 1e9
print slew_rwlen_rise_ns
let slew_rwlen_fall_ns = slew_rwlen_fall * 1e9
print slew_rwlen_fall_ns
let slew_ren_rise_ns = slew_ren_rise * 1e9
print slew_ren_rise_ns
let slew_ren_fall_ns = slew_ren_fall * 1e9
print slew_ren_fall_ns
let slew_pd_rise_ns = slew_pd_rise * 1e9
print slew_pd_rise_ns
let slew_pd_fall_ns = slew_pd_fall * 1e9
print slew_pd_fall_ns
let slew_qle_rise_ns = slew_qle_rise * 1e9
print slew_qle_rise_ns
let slew_qle_fall_ns = slew_qle_fall * 1e9
print slew_qle_fall_ns
let slew_eq_fall_ns = slew_eq_fall * 1e9
print slew_eq_fall_ns
let slew_eq_rise_ns = slew_eq_rise * 1e9
print slew_eq_rise_ns
let slew_iso_fall_ns = slew_iso_fall * 1e9
print slew_iso_fall_ns
let slew_iso_rise_ns = slew_iso_rise * 1e9
print slew_iso_rise_ns
let slew_sae_fall_ns = slew_sae_fall * 1e9
print slew_sae_fall_ns
let slew_wbsel_rise_ns = slew_wbsel_rise * 1e9
print slew_wbsel_rise_ns
let slew_wbsel_fall_ns = slew_wbsel_fall * 1e9
print slew_wbsel_fall_ns
let slew_wben_rise_ns = slew_wben_rise * 1e9
print slew_wben_rise_ns
let slew_wben_fall_ns = slew_wben_fall * 1e9
print slew_wben_fall_ns
let slew_wwlen_rise_ns = slew_wwlen_rise * 1e9
print slew_wwlen_rise_ns
let slew_wwlen_fall_ns = slew_wwlen_fall * 1e9
print slew_wwlen_fall_ns
let slew_write_wben_rise_ns = slew_write_wben_rise * 1e9
print slew_write_wben_rise_ns
let slew_write_wben_fall_ns = slew_write_wben_fall * 1e9
print slew_write_wben_fall_ns
let slew_write_wwlen_rise_ns = slew_write_wwlen_rise * 1e9
print slew_write_wwlen_rise_ns
let slew_write_wwlen_fall_ns = slew_write_wwlen_fall * 1e9
print slew_write_wwlen_fall_ns
let sae_slope = 0.5 / (sae_slope_time * 1e9)
print sae_slope
.endc

.end
