* setup and hold of D, captured by the write driver's register on the column clock of write cycles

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

* drawn wire of the column clock across sixteen columns, from the column extraction
CWCLK wclk 0 62.5f

* sixteen idle write drivers. D rises at the first edge, is held across the second and falls at the third,
* at an offset of its own in each driver
VD0 d0_src 0 pwl(0 0 1.825n 0 1.975n {vdd} 41.825n {vdd} 41.975n 0)
RD0 d0_src d0 150
XW0 wclk d0 0 0 0 wbl0 vdd 0 write_driver
CWBL0 wbl0 0 20f
VD1 d1_src 0 pwl(0 0 1.875n 0 2.025n {vdd} 41.875n {vdd} 42.025n 0)
RD1 d1_src d1 150
XW1 wclk d1 0 0 0 wbl1 vdd 0 write_driver
CWBL1 wbl1 0 20f
VD2 d2_src 0 pwl(0 0 1.925n 0 2.075n {vdd} 41.925n {vdd} 42.075n 0)
RD2 d2_src d2 150
XW2 wclk d2 0 0 0 wbl2 vdd 0 write_driver
CWBL2 wbl2 0 20f
VD3 d3_src 0 pwl(0 0 1.975n 0 2.125n {vdd} 41.975n {vdd} 42.125n 0)
RD3 d3_src d3 150
XW3 wclk d3 0 0 0 wbl3 vdd 0 write_driver
CWBL3 wbl3 0 20f
VD4 d4_src 0 pwl(0 0 2.025n 0 2.175n {vdd} 42.025n {vdd} 42.175n 0)
RD4 d4_src d4 150
XW4 wclk d4 0 0 0 wbl4 vdd 0 write_driver
CWBL4 wbl4 0 20f
VD5 d5_src 0 pwl(0 0 2.075n 0 2.225n {vdd} 42.075n {vdd} 42.225n 0)
RD5 d5_src d5 150
XW5 wclk d5 0 0 0 wbl5 vdd 0 write_driver
CWBL5 wbl5 0 20f
VD6 d6_src 0 pwl(0 0 2.125n 0 2.275n {vdd} 42.125n {vdd} 42.275n 0)
RD6 d6_src d6 150
XW6 wclk d6 0 0 0 wbl6 vdd 0 write_driver
CWBL6 wbl6 0 20f
VD7 d7_src 0 pwl(0 0 2.175n 0 2.325n {vdd} 42.175n {vdd} 42.325n 0)
RD7 d7_src d7 150
XW7 wclk d7 0 0 0 wbl7 vdd 0 write_driver
CWBL7 wbl7 0 20f
VD8 d8_src 0 pwl(0 0 2.225n 0 2.375n {vdd} 42.225n {vdd} 42.375n 0)
RD8 d8_src d8 150
XW8 wclk d8 0 0 0 wbl8 vdd 0 write_driver
CWBL8 wbl8 0 20f
VD9 d9_src 0 pwl(0 0 2.275n 0 2.425n {vdd} 42.275n {vdd} 42.425n 0)
RD9 d9_src d9 150
XW9 wclk d9 0 0 0 wbl9 vdd 0 write_driver
CWBL9 wbl9 0 20f
VD10 d10_src 0 pwl(0 0 2.325n 0 2.475n {vdd} 42.325n {vdd} 42.475n 0)
RD10 d10_src d10 150
XW10 wclk d10 0 0 0 wbl10 vdd 0 write_driver
CWBL10 wbl10 0 20f
VD11 d11_src 0 pwl(0 0 2.375n 0 2.525n {vdd} 42.375n {vdd} 42.525n 0)
RD11 d11_src d11 150
XW11 wclk d11 0 0 0 wbl11 vdd 0 write_driver
CWBL11 wbl11 0 20f
VD12 d12_src 0 pwl(0 0 2.425n 0 2.575n {vdd} 42.425n {vdd} 42.575n 0)
RD12 d12_src d12 150
XW12 wclk d12 0 0 0 wbl12 vdd 0 write_driver
CWBL12 wbl12 0 20f
VD13 d13_src 0 pwl(0 0 2.475n 0 2.625n {vdd} 42.475n {vdd} 42.625n 0)
RD13 d13_src d13 150
XW13 wclk d13 0 0 0 wbl13 vdd 0 write_driver
CWBL13 wbl13 0 20f
VD14 d14_src 0 pwl(0 0 2.525n 0 2.675n {vdd} 42.525n {vdd} 42.675n 0)
RD14 d14_src d14 150
XW14 wclk d14 0 0 0 wbl14 vdd 0 write_driver
CWBL14 wbl14 0 20f
VD15 d15_src 0 pwl(0 0 2.575n 0 2.725n {vdd} 42.575n {vdd} 42.725n 0)
RD15 d15_src d15 150
XW15 wclk d15 0 0 0 wbl15 vdd 0 write_driver
CWBL15 wbl15 0 20f

* the first edge is a test, so every register starts at 0
.ic v(xw0.xreg.s)=0 v(xw1.xreg.s)=0 v(xw2.xreg.s)=0 v(xw3.xreg.s)=0
.ic v(xw4.xreg.s)=0 v(xw5.xreg.s)=0 v(xw6.xreg.s)=0 v(xw7.xreg.s)=0
.ic v(xw8.xreg.s)=0 v(xw9.xreg.s)=0 v(xw10.xreg.s)=0 v(xw11.xreg.s)=0
.ic v(xw12.xreg.s)=0 v(xw13.xreg.s)=0 v(xw14.xreg.s)=0 v(xw15.xreg.s)=0

.control
set num_threads=1
save v(vdd) v(wclk) v(xw0.d_reg) v(xw1.d_reg) v(xw2.d_reg) v(xw3.d_reg) v(xw4.d_reg) v(xw5.d_reg) v(xw6.d_reg)
save v(xw7.d_reg) v(xw8.d_reg) v(xw9.d_reg) v(xw10.d_reg) v(xw11.d_reg) v(xw12.d_reg) v(xw13.d_reg) v(xw14.d_reg) v(xw15.d_reg)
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

* a register captured the new level when it ends the window there, and the old level when it holds it all through
let j = 0
while j lt 16
  set at = "xw$&j"
  let d_new_rise[j] = vecmax(abs(v({$at}.d_reg) - vsup)*tail_rise) lt low
  let d_old_rise[j] = vecmax(abs(v({$at}.d_reg))*in_rise) lt low
  let d_new_fall[j] = vecmax(abs(v({$at}.d_reg))*tail_fall) lt low
  let d_old_fall[j] = vecmax(abs(v({$at}.d_reg) - vsup)*in_fall) lt low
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
