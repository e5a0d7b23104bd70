* write_driver testbench, data writes, write-back from Q and data through the register

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.option seed=1

.include ../../spice/write_driver.spice

VDD VDD 0 {vsup}

* register clock, rising at 5 ns in every 10 ns cycle
VCK CLKS 0 PULSE(0 {vsup} 5n 150p 150p 4.85n 10n)
RCK CLKS CLK 100

* D per cycle 1 0 0 1 1 0 1
VD DS 0 PWL(0 {vsup} 11n {vsup} 11.15n 0 31n 0 31.15n {vsup} 51n {vsup} 51.15n 0 61n 0 61.15n {vsup})
RD DS D 100

* Q per cycle 0 1 1 0, then a pulse inside the cycle 4 write
VQ QS 0 PWL(0 0 11n 0 11.15n {vsup} 31n {vsup} 31.15n 0 47n 0 47.15n {vsup} 48.5n {vsup} 48.65n 0)
RQ QS Q 100

* Q is selected in cycles 2 to 4
VSEL SELS 0 PWL(0 0 21n 0 21.15n {vsup} 50.5n {vsup} 50.65n 0)
RSEL SELS WBSEL 100

* write pulses in cycles 0 to 4, then held on across the cycle 5 and 6 clock edges
VEN ENS 0 PWL(0 0 7n 0 7.15n {vsup} 9.5n {vsup} 9.65n 0
+ 17n 0 17.15n {vsup} 19.5n {vsup} 19.65n 0
+ 27n 0 27.15n {vsup} 29.5n {vsup} 29.65n 0
+ 37n 0 37.15n {vsup} 39.5n {vsup} 39.65n 0
+ 46n 0 46.15n {vsup} 50n {vsup} 50.15n 0
+ 51.5n 0 51.65n {vsup} 69n {vsup} 69.15n 0)
REN ENS WBEN 100

XDUT CLK D Q WBEN WBSEL WBL VDD 0 write_driver
CWBL WBL 0 20f

.tran 2p 72n 0 10p

.control
set num_threads=1
run

let vsup = v(vdd)[0]
let vmid = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* levels in the middle of each write, then at rest between writes
compose sample values 8.5e-9 18.5e-9 28.5e-9 38.5e-9 47.9e-9 49.5e-9 54e-9 60e-9 68e-9 6.5e-9 16.5e-9 26.5e-9 36.5e-9 45.5e-9
compose expect values 1 0 1 0 1 0 1 0 1 0 0 0 0 0
let failures = 0
echo "time_ns  wbl_from  expected_v  wbl_v"
let i = 0
while i lt 14
  let at_time = sample[i]
  meas tran level find v(wbl) at=$&at_time
  let want = expect[i]*vsup
  let time_ns = at_time*1e9
  let level_v = floor(level*1000+0.5)/1000
  let want_v = floor(want*1000+0.5)/1000
  set source = d_reg
  if (i ge 2) and (i le 5)
    set source = q
  end
  if i ge 9
    set source = idle
  end
  echo "$&time_ns  $source  $&want_v  $&level_v"
  if abs(level - want) gt 0.05*vsup
    let failures = failures + 1
  end
  let i = i + 1
end

* WBL while WBEN is low, from 1 ns after each write
* D_REG and WBSEL edges couple 1 to 2 mV onto WBL through the overlap capacitance of the mux and driver, so the peak limit is 5 mV.
let idle = (time lt 7e-9) or ((time gt 10.5e-9) and (time lt 17e-9))
let idle = idle or ((time gt 20.5e-9) and (time lt 27e-9))
let idle = idle or ((time gt 30.5e-9) and (time lt 37e-9))
let idle = idle or ((time gt 40.5e-9) and (time lt 46e-9))
let idle_peak = vecmax(abs(v(wbl))*idle)
let idle_mv = floor(idle_peak*1e4+0.5)/10
echo "WBL peak while WBEN is low: $&idle_mv mV"
if idle_peak gt 0.005
  let failures = failures + 1
end

* delays
meas tran en_rise_d trig v(wben) val=$&vmid rise=1 targ v(wbl) val=$&vmid rise=1
meas tran en_fall_d trig v(wben) val=$&vmid fall=1 targ v(wbl) val=$&vmid fall=1
meas tran en_rise_q trig v(wben) val=$&vmid rise=3 targ v(wbl) val=$&vmid rise=2
meas tran en_fall_q trig v(wben) val=$&vmid fall=3 targ v(wbl) val=$&vmid fall=2
meas tran q_rise trig v(q) val=$&vmid rise=2 targ v(wbl) val=$&vmid rise=3
meas tran q_fall trig v(q) val=$&vmid fall=2 targ v(wbl) val=$&vmid fall=3
meas tran clk_fall trig v(clk) val=$&vmid rise=6 targ v(wbl) val=$&vmid fall=4
meas tran clk_rise trig v(clk) val=$&vmid rise=7 targ v(wbl) val=$&vmid rise=5
meas tran edge_rise trig v(wbl) val=$&vlow rise=1 targ v(wbl) val=$&vhigh rise=1
meas tran edge_fall trig v(wbl) val=$&vhigh fall=1 targ v(wbl) val=$&vlow fall=1

let ps = 1e12
let p1 = floor(en_rise_d*ps+0.5)
let p2 = floor(en_fall_d*ps+0.5)
let p3 = floor(en_rise_q*ps+0.5)
let p4 = floor(en_fall_q*ps+0.5)
let p5 = floor(q_rise*ps+0.5)
let p6 = floor(q_fall*ps+0.5)
let p7 = floor(clk_rise*ps+0.5)
let p8 = floor(clk_fall*ps+0.5)
let p9 = floor(edge_rise*ps+0.5)
let p10 = floor(edge_fall*ps+0.5)
echo "WBEN to WBL, D_REG selected: rise $&p1 ps  fall $&p2 ps"
echo "WBEN to WBL, Q selected: rise $&p3 ps  fall $&p4 ps"
echo "Q to WBL: rise $&p5 ps  fall $&p6 ps"
echo "CLK to WBL: rise $&p7 ps  fall $&p8 ps"
echo "WBL 10-90 edges: rise $&p9 ps  fall $&p10 ps"
if (edge_rise gt 0.3e-9) or (edge_fall gt 0.3e-9)
  echo "WBL edges within 0.3 ns: no"
else
  echo "WBL edges within 0.3 ns: yes"
end
echo "failed checks: $&failures"
.endc
.end
