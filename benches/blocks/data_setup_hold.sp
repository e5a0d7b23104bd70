* setup and hold of D, captured by the drawn column's register on the column clock of write cycles

VDD vdd 0 {vdd}

* the operating point of so many latches otherwise spends most of the run in gmin steps
.option noopiter gminsteps=10

* write cycles, with the column clock from the timing block
VCLK clk_src 0 pulse(0 {vdd} 1.925n 150p 150p 9.85n 20n)
RCLK clk_src clk 150
VWE we_src 0 {vdd}
RWE we_src we 150
XTIM clk we 0 0 0 0 0 areg3 areg2 areg1 areg0 pre_n pd eq sae iso ren rww rwlen wwlen wben wbsel qle wclk vdd 0 timing
CPRE_N pre_n 0 150f
CPD pd 0 150f
CEQ eq 0 100f
CSAE sae 0 80f
CISO iso 0 80f
CREN ren 0 80f
CRWW rww 0 10f
CRWLEN rwlen 0 15f
CWWLEN wwlen 0 10f
CWBEN wben 0 60f
CWBSEL wbsel 0 90f
CQLE qle 0 60f
CAREG3 areg3 0 10f
CAREG2 areg2 0 10f
CAREG1 areg1 0 10f
CAREG0 areg0 0 10f


* sixteen idle columns, each with the drawn register and clock wire. D rises at the first edge, is held across the second and falls at the third,
* at an offset of its own in each driver
VD0 d0_src 0 pwl(0 0 1.825n 0 1.975n {vdd} 41.825n {vdd} 41.975n 0)
RD0 d0_src d0 150
XW0 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0 q0 0 0 0 0 vdd 0 column
CQ0 q0 0 10f
VD1 d1_src 0 pwl(0 0 1.875n 0 2.025n {vdd} 41.875n {vdd} 42.025n 0)
RD1 d1_src d1 150
XW1 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d1 q1 0 0 0 0 vdd 0 column
CQ1 q1 0 10f
VD2 d2_src 0 pwl(0 0 1.925n 0 2.075n {vdd} 41.925n {vdd} 42.075n 0)
RD2 d2_src d2 150
XW2 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d2 q2 0 0 0 0 vdd 0 column
CQ2 q2 0 10f
VD3 d3_src 0 pwl(0 0 1.975n 0 2.125n {vdd} 41.975n {vdd} 42.125n 0)
RD3 d3_src d3 150
XW3 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d3 q3 0 0 0 0 vdd 0 column
CQ3 q3 0 10f
VD4 d4_src 0 pwl(0 0 2.025n 0 2.175n {vdd} 42.025n {vdd} 42.175n 0)
RD4 d4_src d4 150
XW4 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d4 q4 0 0 0 0 vdd 0 column
CQ4 q4 0 10f
VD5 d5_src 0 pwl(0 0 2.075n 0 2.225n {vdd} 42.075n {vdd} 42.225n 0)
RD5 d5_src d5 150
XW5 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d5 q5 0 0 0 0 vdd 0 column
CQ5 q5 0 10f
VD6 d6_src 0 pwl(0 0 2.125n 0 2.275n {vdd} 42.125n {vdd} 42.275n 0)
RD6 d6_src d6 150
XW6 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d6 q6 0 0 0 0 vdd 0 column
CQ6 q6 0 10f
VD7 d7_src 0 pwl(0 0 2.175n 0 2.325n {vdd} 42.175n {vdd} 42.325n 0)
RD7 d7_src d7 150
XW7 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d7 q7 0 0 0 0 vdd 0 column
CQ7 q7 0 10f
VD8 d8_src 0 pwl(0 0 2.225n 0 2.375n {vdd} 42.225n {vdd} 42.375n 0)
RD8 d8_src d8 150
XW8 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d8 q8 0 0 0 0 vdd 0 column
CQ8 q8 0 10f
VD9 d9_src 0 pwl(0 0 2.275n 0 2.425n {vdd} 42.275n {vdd} 42.425n 0)
RD9 d9_src d9 150
XW9 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d9 q9 0 0 0 0 vdd 0 column
CQ9 q9 0 10f
VD10 d10_src 0 pwl(0 0 2.325n 0 2.475n {vdd} 42.325n {vdd} 42.475n 0)
RD10 d10_src d10 150
XW10 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d10 q10 0 0 0 0 vdd 0 column
CQ10 q10 0 10f
VD11 d11_src 0 pwl(0 0 2.375n 0 2.525n {vdd} 42.375n {vdd} 42.525n 0)
RD11 d11_src d11 150
XW11 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d11 q11 0 0 0 0 vdd 0 column
CQ11 q11 0 10f
VD12 d12_src 0 pwl(0 0 2.425n 0 2.575n {vdd} 42.425n {vdd} 42.575n 0)
RD12 d12_src d12 150
XW12 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d12 q12 0 0 0 0 vdd 0 column
CQ12 q12 0 10f
VD13 d13_src 0 pwl(0 0 2.475n 0 2.625n {vdd} 42.475n {vdd} 42.625n 0)
RD13 d13_src d13 150
XW13 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d13 q13 0 0 0 0 vdd 0 column
CQ13 q13 0 10f
VD14 d14_src 0 pwl(0 0 2.525n 0 2.675n {vdd} 42.525n {vdd} 42.675n 0)
RD14 d14_src d14 150
XW14 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d14 q14 0 0 0 0 vdd 0 column
CQ14 q14 0 10f
VD15 d15_src 0 pwl(0 0 2.575n 0 2.725n {vdd} 42.575n {vdd} 42.725n 0)
RD15 d15_src d15 150
XW15 wclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d15 q15 0 0 0 0 vdd 0 column
CQ15 q15 0 10f

* the first edge is a test, so every register starts at 0
.ic v(xw0.xwd.xreg.s)=0 v(xw1.xwd.xreg.s)=0 v(xw2.xwd.xreg.s)=0 v(xw3.xwd.xreg.s)=0
.ic v(xw4.xwd.xreg.s)=0 v(xw5.xwd.xreg.s)=0 v(xw6.xwd.xreg.s)=0 v(xw7.xwd.xreg.s)=0
.ic v(xw8.xwd.xreg.s)=0 v(xw9.xwd.xreg.s)=0 v(xw10.xwd.xreg.s)=0 v(xw11.xwd.xreg.s)=0
.ic v(xw12.xwd.xreg.s)=0 v(xw13.xwd.xreg.s)=0 v(xw14.xwd.xreg.s)=0 v(xw15.xwd.xreg.s)=0

.control
set num_threads=1
save v(vdd) v(wclk) v(xw0.xwd.d_reg) v(xw1.xwd.d_reg) v(xw2.xwd.d_reg) v(xw3.xwd.d_reg) v(xw4.xwd.d_reg) v(xw5.xwd.d_reg) v(xw6.xwd.d_reg)
save v(xw7.xwd.d_reg) v(xw8.xwd.d_reg) v(xw9.xwd.d_reg) v(xw10.xwd.d_reg) v(xw11.xwd.d_reg) v(xw12.xwd.d_reg) v(xw13.xwd.d_reg) v(xw14.xwd.d_reg) v(xw15.xwd.d_reg)
tran 10p 43.8n 0 200p

let vsup = v(vdd)[0]
let low = 0.1*vsup
let window = 1.5e-9
* the end of a window is read over 0.3 ns, longer than the largest time step, so it always holds a time point
let settled = 0.3e-9
let offset = -0.1e-9 + 0.05e-9*vector(16)
let t_rise = 2e-9
let t_fall = 42e-9
let in_rise = (time ge t_rise) and (time le t_rise + window)
let tail_rise = (time ge t_rise + window - settled) and (time le t_rise + window)
let in_fall = (time ge t_fall) and (time le t_fall + window)
let tail_fall = (time ge t_fall + window - settled) and (time le t_fall + window)
let d_new_rise = vector(16)*0
let d_new_fall = vector(16)*0
let d_old_rise = vector(16)*0
let d_old_fall = vector(16)*0

* each register's state, by literal names, which signoff maps onto the drawn column's nets
let dreg0 = v(xw0.xwd.d_reg)
let dreg1 = v(xw1.xwd.d_reg)
let dreg2 = v(xw2.xwd.d_reg)
let dreg3 = v(xw3.xwd.d_reg)
let dreg4 = v(xw4.xwd.d_reg)
let dreg5 = v(xw5.xwd.d_reg)
let dreg6 = v(xw6.xwd.d_reg)
let dreg7 = v(xw7.xwd.d_reg)
let dreg8 = v(xw8.xwd.d_reg)
let dreg9 = v(xw9.xwd.d_reg)
let dreg10 = v(xw10.xwd.d_reg)
let dreg11 = v(xw11.xwd.d_reg)
let dreg12 = v(xw12.xwd.d_reg)
let dreg13 = v(xw13.xwd.d_reg)
let dreg14 = v(xw14.xwd.d_reg)
let dreg15 = v(xw15.xwd.d_reg)

* a register captured the new level when it ends the window there, and the old level when it holds it all through
let j = 0
while j lt 16
  set at = "dreg$&j"
  let d_new_rise[j] = vecmax(abs({$at} - vsup)*tail_rise) lt low
  let d_old_rise[j] = vecmax(abs({$at})*in_rise) lt low
  let d_new_fall[j] = vecmax(abs({$at})*tail_fall) lt low
  let d_old_fall[j] = vecmax(abs({$at} - vsup)*in_fall) lt low
  let j = j + 1
end

* Setup runs from the earliest offset up to the first register that missed the new level, and hold from the latest
* offset down to the last register that missed the old level. Where that register is the first or the last of the
* grid, the edge of the grid stands in for the figure and is counted in grid_misses.
let index = vector(16)
let grid_misses = 0
let first = vecmin(index + 100*(d_new_rise ne 0))
let last = vecmax((index + 1)*(d_old_rise eq 0)) - 1
let grid_misses = grid_misses + (first lt 1) + (first gt 15) + (last lt 0) + (last gt 14)
let early = (first - 1)*(first ge 1)*(first le 15) + 15*(first gt 15)
let late = (last + 1)*(last ge 0)*(last le 14) + 15*(last gt 14)
let setup_d_rise_ns = -offset[early]*1e9
let hold_d_rise_ns = offset[late]*1e9
let first = vecmin(index + 100*(d_new_fall ne 0))
let last = vecmax((index + 1)*(d_old_fall eq 0)) - 1
let grid_misses = grid_misses + (first lt 1) + (first gt 15) + (last lt 0) + (last gt 14)
let early = (first - 1)*(first ge 1)*(first le 15) + 15*(first gt 15)
let late = (last + 1)*(last ge 0)*(last le 14) + 15*(last gt 14)
let setup_d_fall_ns = -offset[early]*1e9
let hold_d_fall_ns = offset[late]*1e9

* worse direction
let setup_d_ns = setup_d_rise_ns
if setup_d_fall_ns gt setup_d_ns
  let setup_d_ns = setup_d_fall_ns
end
let hold_d_ns = hold_d_rise_ns
if hold_d_fall_ns gt hold_d_ns
  let hold_d_ns = hold_d_fall_ns
end

* column clock after the CLK edge, for the register's own figures
let half = 0.5*vsup
meas tran wclk_at when v(wclk)=$&half rise=1
let clk_to_wclk_ns = (wclk_at - t_rise)*1e9

echo "offset_ns  d_rise d_fall  (n new, o old, - neither)"
let j = 0
while j lt 16
  let offset_ns = offset[j]*1e9
  set row = "$&offset_ns "
  set mark = -
  if d_new_rise[j] ne 0
    set mark = n
  end
  if d_old_rise[j] ne 0
    set mark = o
  end
  set row = "$row $mark"
  set mark = -
  if d_new_fall[j] ne 0
    set mark = n
  end
  if d_old_fall[j] ne 0
    set mark = o
  end
  set row = "$row $mark"
  echo "$row"
  let j = j + 1
end

print setup_d_ns hold_d_ns setup_d_rise_ns setup_d_fall_ns hold_d_rise_ns hold_d_fall_ns
print clk_to_wclk_ns grid_misses
.endc

.end
