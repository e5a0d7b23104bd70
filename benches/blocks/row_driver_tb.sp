* row_driver decode of every address, one read and one write wordline pulse a row

VDD vdd 0 {vdd}

* address counts up once per 10 ns cycle
VA0 a0_src 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
VA1 a1_src 0 pulse(0 {vdd} 20n 150p 150p 19.85n 40n)
VA2 a2_src 0 pulse(0 {vdd} 40n 150p 150p 39.85n 80n)
VA3 a3_src 0 pulse(0 {vdd} 80n 150p 150p 79.85n 160n)
RA0 a0_src a0 100
RA1 a1_src a1 100
RA2 a2_src a2 100
RA3 a3_src a3 100

* read enable, then write enable, in each cycle
VRE rwlen_src 0 pulse(0 {vdd} 3n 150p 150p 2n 10n)
VWE wwlen_src 0 pulse(0 {vdd} 6n 150p 150p 2.5n 10n)
RRE rwlen_src rwlen 100
RWE wwlen_src wwlen 100

XDUT a3 a2 a1 a0 rwlen wwlen
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd 0 row_driver

* wordline loads
CR0 rwl0 0 20f
CR1 rwl1 0 20f
CR2 rwl2 0 20f
CR3 rwl3 0 20f
CR4 rwl4 0 20f
CR5 rwl5 0 20f
CR6 rwl6 0 20f
CR7 rwl7 0 20f
CR8 rwl8 0 20f
CR9 rwl9 0 20f
CR10 rwl10 0 20f
CR11 rwl11 0 20f
CR12 rwl12 0 20f
CR13 rwl13 0 20f
CR14 rwl14 0 20f
CR15 rwl15 0 20f
CW0 wwl0 0 60f
CW1 wwl1 0 60f
CW2 wwl2 0 60f
CW3 wwl3 0 60f
CW4 wwl4 0 60f
CW5 wwl5 0 60f
CW6 wwl6 0 60f
CW7 wwl7 0 60f
CW8 wwl8 0 60f
CW9 wwl9 0 60f
CW10 wwl10 0 60f
CW11 wwl11 0 60f
CW12 wwl12 0 60f
CW13 wwl13 0 60f
CW14 wwl14 0 60f
CW15 wwl15 0 60f

.control
set num_threads=1
tran 2p 162n 0 20p

let vsup = v(vdd)[0]
let vmid = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* per line, read lines first
let delay_on = vector(32)*0
let delay_off = vector(32)*0
let edge_rise = vector(32)*0
let edge_fall = vector(32)*0
let idle_peak = vector(32)*0
let failures = 0

echo "line   on_ps  off_ps  rise_ps  fall_ps  idle_mv"
let k = 0
let kind = 0
while kind lt 2
  set line = rwl
  set enable = rwlen
  let opens = 3e-9
  let closes = 6.1e-9
  if kind eq 1
    set line = wwl
    set enable = wwlen
    let opens = 6e-9
    let closes = 9.6e-9
  end
  let i = 0
  while i lt 16
    let n = i + 1

    * a measure that finds no edge leaves its sentinel
    let ton = -1
    let toff = -1
    let trise = -1
    let tfall = -1
    meas tran ton trig v($enable) val=$&vmid rise=$&n targ v($line$&i) val=$&vmid rise=1
    meas tran toff trig v($enable) val=$&vmid fall=$&n targ v($line$&i) val=$&vmid fall=1
    meas tran trise trig v($line$&i) val=$&vlow rise=1 targ v($line$&i) val=$&vhigh rise=1
    meas tran tfall trig v($line$&i) val=$&vhigh fall=1 targ v($line$&i) val=$&vlow fall=1
    if (ton lt 0) or (toff lt 0) or (trise lt 0) or (tfall lt 0)
      let failures = failures + 1
    end

    * the line may be high only from its own enable edge to just after that enable falls
    let selected = (time ge 10e-9*i + opens) and (time le 10e-9*i + closes)
    let peak_on = vecmax(v($line$&i)*selected)
    let peak = vecmax(v($line$&i)*(1 - selected))
    if peak_on lt vhigh
      let failures = failures + 1
    end
    if peak ge 0.05
      let failures = failures + 1
    end

    let delay_on[k] = ton
    let delay_off[k] = toff
    let edge_rise[k] = trise
    let edge_fall[k] = tfall
    let idle_peak[k] = peak
    let on_ps = floor(ton*1e12+0.5)
    let off_ps = floor(toff*1e12+0.5)
    let rise_ps = floor(trise*1e12+0.5)
    let fall_ps = floor(tfall*1e12+0.5)
    let peak_mv = floor(peak*1e4+0.5)/10
    echo "$line$&i  $&on_ps  $&off_ps  $&rise_ps  $&fall_ps  $&peak_mv"
    let k = k + 1
    let i = i + 1
  end
  let kind = kind + 1
end

* worst line of each kind
let rwl_on_ps = floor(vecmax(delay_on[0,15])*1e12+0.5)
let rwl_off_ps = floor(vecmax(delay_off[0,15])*1e12+0.5)
let rwl_rise_ps = floor(vecmax(edge_rise[0,15])*1e12+0.5)
let rwl_fall_ps = floor(vecmax(edge_fall[0,15])*1e12+0.5)
let wwl_on_ps = floor(vecmax(delay_on[16,31])*1e12+0.5)
let wwl_off_ps = floor(vecmax(delay_off[16,31])*1e12+0.5)
let wwl_rise_ps = floor(vecmax(edge_rise[16,31])*1e12+0.5)
let wwl_fall_ps = floor(vecmax(edge_fall[16,31])*1e12+0.5)
let idle_peak_mv = floor(vecmax(idle_peak)*1e4+0.5)/10
let failed_checks = failures
print rwl_on_ps rwl_off_ps rwl_rise_ps rwl_fall_ps
print wwl_on_ps wwl_off_ps wwl_rise_ps wwl_fall_ps
print idle_peak_mv failed_checks
.endc

.end
