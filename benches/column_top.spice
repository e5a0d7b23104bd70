* one column of the macro with the gate load of the other fifteen, written by scripts/netlists.py
.include ../spice/timing.spice
.include ../spice/row_driver.spice
.include ../spice/ref_column.spice
.include ../spice/column.spice

.subckt column_load WCLK WBEN WBSEL PRE_N PD EQ SAE ISO QLE REN VBREF RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 VDD VSS
XLCLKP VDD WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ 15 write-driver clock inverters
XLCLKN VSS WCLK VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ same
XLWBENP VDD WBEN VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ 15 write-driver enables
XLWBENN VSS WBEN VSS VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ same
XLWBSELP VDD WBSEL VDD VDD sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=9.13 as=9.13 pd=63.58 ps=63.58 $ 15 write-driver selects
XLWBSELN VSS WBSEL VSS VSS sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.38 ps=38.38 $ same
XLPREP VDD PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98 $ 15 columns of bitline precharge
XLPDN VSS PD VSS VSS sky130_fd_pr__nfet_01v8 w=37.8 l=0.15 ad=10.96 as=10.96 pd=76.18 ps=76.18 $ 15 pre-discharge pairs
XLEQN VSS EQ VSS VSS sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.38 ps=38.38 $ 15 equalizers and their inverters
XLSAEN VSS SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 tail switches
XLISON VSS ISO VSS VSS sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 ad=9.13 as=9.13 pd=63.58 ps=63.58 $ 15 column paths and their inverters
XLISOP VDD ISO VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ same
XLQLEN VSS QLE VSS VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ 15 output latches
XLQLET VSS QLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ 15 regeneration tails
XLQLEP VDD QLE VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ same
XLRENN VSS REN VSS VSS sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 ad=9.13 as=9.13 pd=63.58 ps=63.58 $ 15 dacs of 5 read switches
XLVBN VSS VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=132.3 l=1 ad=38.37 as=38.37 pd=265.18 ps=265.18 $ 15 dacs of 17 units and tails of 4 units
XLRWL0 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL0 VSS WWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL1 VSS RWL1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL1 VSS WWL1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL2 VSS RWL2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL2 VSS WWL2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL3 VSS RWL3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL3 VSS WWL3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL4 VSS RWL4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL4 VSS WWL4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL5 VSS RWL5 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL5 VSS WWL5 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL6 VSS RWL6 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL6 VSS WWL6 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL7 VSS RWL7 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL7 VSS WWL7 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL8 VSS RWL8 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL8 VSS WWL8 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL9 VSS RWL9 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL9 VSS WWL9 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL10 VSS RWL10 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL10 VSS WWL10 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL11 VSS RWL11 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL11 VSS WWL11 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL12 VSS RWL12 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL12 VSS WWL12 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL13 VSS RWL13 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL13 VSS WWL13 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL14 VSS RWL14 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL14 VSS WWL14 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
XLRWL15 VSS RWL15 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 read devices
XLWWL15 VSS WWL15 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ 15 write devices
.ends column_load

.subckt column_top VDD VSS CLK WE RF A3 A2 A1 A0 D0 TRIM3 TRIM2 TRIM1 TRIM0 Q0
XTIM CLK WE RF A3 A2 A1 A0 AREG3 AREG2 AREG1 AREG0 PRE_N PD EQ SAE ISO REN RWW RWLEN WWLEN WBEN WBSEL QLE WCLK VDD VSS timing
XROW AREG3 AREG2 AREG1 AREG0 RWLEN WWLEN RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 VDD VSS row_driver
XREF RWW REN VBREF VDD VSS ref_column
XCOL WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D0 Q0 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XLOAD WCLK WBEN WBSEL PRE_N PD EQ SAE ISO QLE REN VBREF RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 VDD VSS column_load

* control wires
C_PRE_N PRE_N VSS 43.1f $ wire estimate, timing block to the first column, and the drawn wire of 15 columns
C_PD PD VSS 53.15f $ wire estimate, same, and the drawn wire of 15 columns
C_EQ EQ VSS 51.8f $ wire estimate, same, and the drawn wire of 15 columns
C_SAE SAE VSS 39.5f $ wire estimate, same, and the drawn wire of 15 columns
C_ISO ISO VSS 78.8f $ wire estimate, same, and the drawn wire of 15 columns
C_REN REN VSS 73.55f $ wire estimate, timing block to the first column and the reference column, and the drawn wire of 15 columns
C_QLE QLE VSS 79.85f $ wire estimate, timing block to the first column, and the drawn wire of 15 columns
C_WBEN WBEN VSS 62.15f $ wire estimate, same, and the drawn wire of 15 columns
C_WBSEL WBSEL VSS 66.65f $ wire estimate, same, and the drawn wire of 15 columns
C_VBREF VBREF VSS 205.85f $ wire estimate, reference column to the first column, and the drawn wire of 15 columns
C_RWW RWW VSS 5f $ wire estimate, timing block to the reference column
C_WCLK WCLK VSS 58.7f $ wire estimate, timing block to the first column, and the drawn wire of 15 columns
C_CLK CLK VSS 5f $ wire estimate, pin to the timing block

* row wires
C_RWL0 RWL0 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL0 WWL0 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL1 RWL1 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL1 WWL1 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL2 RWL2 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL2 WWL2 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL3 RWL3 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL3 WWL3 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL4 RWL4 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL4 WWL4 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL5 RWL5 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL5 WWL5 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL6 RWL6 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL6 WWL6 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL7 RWL7 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL7 WWL7 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL8 RWL8 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL8 WWL8 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL9 RWL9 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL9 WWL9 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL10 RWL10 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL10 WWL10 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL11 RWL11 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL11 WWL11 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL12 RWL12 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL12 WWL12 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL13 RWL13 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL13 WWL13 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL14 RWL14 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL14 WWL14 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
C_RWL15 RWL15 VSS 44.6f $ wire estimate, row driver to the first column, and the drawn wire of 15 columns
C_WWL15 WWL15 VSS 46.1f $ wire estimate, same, and the drawn wire of 15 columns
.ends column_top
