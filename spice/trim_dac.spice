* reference trim dac, slave legs of the reference mirror, written by scripts/netlists.py
* a leg of n units is one device n units wide, whose random mismatch equals that of n repeated units
.subckt trim_dac BL BLR VBREF REN TRIM3 TRIM2 TRIM1 TRIM0 VSS

* data-side leg, 2 units
* two units on the data bitline make codes 0 and 1 fail on a '0', so both edges of the trim
* window lie inside the code range and the search finds the window's centre
XMRD BL REN N2_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal read switch
XMCD N2_D VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two units, 0.3 of the replica current

* trim bit 0, 1 unit
XMS0 BLR TRIM0 N1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum trim switch on top, so an unused leg adds no charge sharing
XMR0 N1_0 REN N2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal read switch, drops a few mV at the full leg current and keeps the REN charge small
XMC0 N2_0 VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/1 a unit, the ref_column diode unit; the long unit's current moves less with its threshold draw, and it brings near 4 fF of VBREF load

* trim bit 1, 2 units
XMS1 BLR TRIM1 N1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum trim switch on top, so an unused leg adds no charge sharing
XMR1 N1_1 REN N2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal read switch, drops a few mV at the full leg current and keeps the REN charge small
XMC1 N2_1 VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.42/1 a unit, the ref_column diode unit; the long unit's current moves less with its threshold draw, and it brings near 4 fF of VBREF load

* trim bit 2, 4 units
XMS2 BLR TRIM2 N1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum trim switch on top, so an unused leg adds no charge sharing
XMR2 N1_2 REN N2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal read switch, drops a few mV at the full leg current and keeps the REN charge small
XMC2 N2_2 VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 0.42/1 a unit, the ref_column diode unit; the long unit's current moves less with its threshold draw, and it brings near 4 fF of VBREF load

* trim bit 3, 8 units
XMS3 BLR TRIM3 N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum trim switch on top, so an unused leg adds no charge sharing
XMR3 N1_3 REN N2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal read switch, drops a few mV at the full leg current and keeps the REN charge small
XMC3 N2_3 VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 0.42/1 a unit, the ref_column diode unit; the long unit's current moves less with its threshold draw, and it brings near 4 fF of VBREF load
.ends trim_dac
