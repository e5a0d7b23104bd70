* row_driver testbench, one read and one write pulse on every address

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.option seed=1

.include ../../spice/row_driver.spice

VDD VDD 0 {vsup}

* address counts up once per 10 ns cycle
VA0 A0S 0 PULSE(0 {vsup} 10n 150p 150p 9.85n 20n)
VA1 A1S 0 PULSE(0 {vsup} 20n 150p 150p 19.85n 40n)
VA2 A2S 0 PULSE(0 {vsup} 40n 150p 150p 39.85n 80n)
VA3 A3S 0 PULSE(0 {vsup} 80n 150p 150p 79.85n 160n)
RA0 A0S A0 100
RA1 A1S A1 100
RA2 A2S A2 100
RA3 A3S A3 100

* enables, read then write in each cycle
VRE RWLENS 0 PULSE(0 {vsup} 3n 150p 150p 2n 10n)
VWE WWLENS 0 PULSE(0 {vsup} 6n 150p 150p 2.5n 10n)
RRE RWLENS RWLEN 100
RWE WWLENS WWLEN 100

XDUT A3 A2 A1 A0 RWLEN WWLEN
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ VDD 0 row_driver

* wordline loads
CR0 RWL0 0 20f
CR1 RWL1 0 20f
CR2 RWL2 0 20f
CR3 RWL3 0 20f
CR4 RWL4 0 20f
CR5 RWL5 0 20f
CR6 RWL6 0 20f
CR7 RWL7 0 20f
CR8 RWL8 0 20f
CR9 RWL9 0 20f
CR10 RWL10 0 20f
CR11 RWL11 0 20f
CR12 RWL12 0 20f
CR13 RWL13 0 20f
CR14 RWL14 0 20f
CR15 RWL15 0 20f
CW0 WWL0 0 60f
CW1 WWL1 0 60f
CW2 WWL2 0 60f
CW3 WWL3 0 60f
CW4 WWL4 0 60f
CW5 WWL5 0 60f
CW6 WWL6 0 60f
CW7 WWL7 0 60f
CW8 WWL8 0 60f
CW9 WWL9 0 60f
CW10 WWL10 0 60f
CW11 WWL11 0 60f
CW12 WWL12 0 60f
CW13 WWL13 0 60f
CW14 WWL14 0 60f
CW15 WWL15 0 60f

.tran 2p 162n 0 20p

.control
set num_threads=1
run

let vsup = v(vdd)[0]
let vmid = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* per-line results, read lines first
let delay_on = vector(32)*0
let delay_off = vector(32)*0
let edge_rise = vector(32)*0
let edge_fall = vector(32)*0
let idle_peak = vector(32)*0

echo "line   on_ps  off_ps  rise_ps  fall_ps  idle_mv"
let k = 0
let kind = 0
while kind lt 2
  set line = rwl
  set enable = rwlen
  if kind eq 1
    set line = wwl
    set enable = wwlen
  end
  let i = 0
  while i lt 16
    let n = i + 1
    meas tran ton trig v($enable) val=$&vmid rise=$&n targ v($line$&i) val=$&vmid rise=1
    meas tran toff trig v($enable) val=$&vmid fall=$&n targ v($line$&i) val=$&vmid fall=1
    meas tran trise trig v($line$&i) val=$&vlow rise=1 targ v($line$&i) val=$&vhigh rise=1
    meas tran tfall trig v($line$&i) val=$&vhigh fall=1 targ v($line$&i) val=$&vlow fall=1

    * the line is selected only in cycle i
    let outside = (time lt 10e-9*i) or (time gt 10e-9*n)
    let peak = vecmax(v($line$&i)*outside)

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

* worst case
let read_delay = floor(vecmax(delay_on[0,15])*1e12+0.5)
let read_release = floor(vecmax(delay_off[0,15])*1e12+0.5)
let read_edge = floor(vecmax(edge_rise[0,15])*1e12+0.5)
let read_edge_fall = floor(vecmax(edge_fall[0,15])*1e12+0.5)
let write_delay = floor(vecmax(delay_on[16,31])*1e12+0.5)
let write_release = floor(vecmax(delay_off[16,31])*1e12+0.5)
let write_edge = floor(vecmax(edge_rise[16,31])*1e12+0.5)
let write_edge_fall = floor(vecmax(edge_fall[16,31])*1e12+0.5)
let idle_max = floor(vecmax(idle_peak)*1e4+0.5)/10
echo "worst rwl  on $&read_delay ps  off $&read_release ps  rise $&read_edge ps  fall $&read_edge_fall ps"
echo "worst wwl  on $&write_delay ps  off $&write_release ps  rise $&write_edge ps  fall $&write_edge_fall ps"
echo "worst idle line $&idle_max mV"
if vecmax(idle_peak) lt 0.05
  echo "idle lines below 50 mV: pass"
else
  echo "idle lines below 50 mV: FAIL"
end
.endc
.end
