* write_driver data writes, write-back from Q and data through the register

VDD vdd 0 {vdd}

* register clock, rising at 5 ns in every 10 ns cycle
VCK clk_src 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
RCK clk_src clk 100

* D per cycle 1 0 0 1 1 0 1
VD d_src 0 pwl(0 {vdd} 11n {vdd} 11.15n 0 31n 0 31.15n {vdd} 51n {vdd} 51.15n 0 61n 0 61.15n {vdd})
RD d_src d 100

* Q per cycle 0 1 1 0, then a pulse inside the cycle 4 write
VQ q_src 0 pwl(0 0 11n 0 11.15n {vdd} 31n {vdd} 31.15n 0 47n 0 47.15n {vdd} 48.5n {vdd} 48.65n 0)
RQ q_src q 100

* Q is selected in cycles 2 to 4
VSEL wbsel_src 0 pwl(0 0 21n 0 21.15n {vdd} 50.5n {vdd} 50.65n 0)
RSEL wbsel_src wbsel 100

* write pulses in cycles 0 to 4, then held on across the cycle 5 and 6 clock edges
VEN wben_src 0 pwl(0 0 7n 0 7.15n {vdd} 9.5n {vdd} 9.65n 0
+ 17n 0 17.15n {vdd} 19.5n {vdd} 19.65n 0
+ 27n 0 27.15n {vdd} 29.5n {vdd} 29.65n 0
+ 37n 0 37.15n {vdd} 39.5n {vdd} 39.65n 0
+ 46n 0 46.15n {vdd} 50n {vdd} 50.15n 0
+ 51.5n 0 51.65n {vdd} 69n {vdd} 69.15n 0)
REN wben_src wben 100

XDUT clk d q wben wbsel wbl vdd 0 write_driver
CWBL wbl 0 20f

.control
set num_threads=1
tran 2p 72n 0 10p

let vsup = v(vdd)[0]
let vmid = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let failures = 0

* levels in the middle of each write, then at rest between writes
compose sample values 8.5e-9 18.5e-9 28.5e-9 38.5e-9 47.9e-9 49.5e-9 54e-9 60e-9 68e-9 6.5e-9 16.5e-9 26.5e-9 36.5e-9 45.5e-9
compose expect values 1 0 1 0 1 0 1 0 1 0 0 0 0 0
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
let wbl_idle_mv = floor(idle_peak*1e4+0.5)/10
if idle_peak gt 0.005
  let failures = failures + 1
end

* delays and edges, a measure that finds no edge leaves its sentinel
let en_rise_d = -1
let en_fall_d = -1
let en_rise_q = -1
let en_fall_q = -1
let q_rise = -1
let q_fall = -1
let clk_rise = -1
let clk_fall = -1
let edge_rise = -1
let edge_fall = -1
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

let delays = vector(10)
let delays[0] = en_rise_d
let delays[1] = en_fall_d
let delays[2] = en_rise_q
let delays[3] = en_fall_q
let delays[4] = q_rise
let delays[5] = q_fall
let delays[6] = clk_rise
let delays[7] = clk_fall
let delays[8] = edge_rise
let delays[9] = edge_fall
if vecmin(delays) lt 0
  let failures = failures + 1
end
if (edge_rise gt 0.3e-9) or (edge_fall gt 0.3e-9)
  let failures = failures + 1
end

let wben_wbl_d_rise_ps = floor(en_rise_d*1e12+0.5)
let wben_wbl_d_fall_ps = floor(en_fall_d*1e12+0.5)
let wben_wbl_q_rise_ps = floor(en_rise_q*1e12+0.5)
let wben_wbl_q_fall_ps = floor(en_fall_q*1e12+0.5)
let q_wbl_rise_ps = floor(q_rise*1e12+0.5)
let q_wbl_fall_ps = floor(q_fall*1e12+0.5)
let clk_wbl_rise_ps = floor(clk_rise*1e12+0.5)
let clk_wbl_fall_ps = floor(clk_fall*1e12+0.5)
let wbl_rise_ps = floor(edge_rise*1e12+0.5)
let wbl_fall_ps = floor(edge_fall*1e12+0.5)
let failed_checks = failures
print wben_wbl_d_rise_ps wben_wbl_d_fall_ps wben_wbl_q_rise_ps wben_wbl_q_fall_ps
print q_wbl_rise_ps q_wbl_fall_ps clk_wbl_rise_ps clk_wbl_fall_ps
print wbl_rise_ps wbl_fall_ps wbl_idle_mv failed_checks
.endc

.end
