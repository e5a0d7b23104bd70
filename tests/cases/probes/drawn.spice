* a drawn column as the extraction names it, cut down to the devices the tests look for
.subckt column CLK RWL1 RWL0 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D Q TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X0 xsa_x xsa_xb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.5
X1 VDD xsa_xb xsa_x VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.5
X2 xsa_xb xsa_x VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.5
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.5
X4 rbl RWL0 xc0_mid VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 rbl VSS 1.4e-14
.ends column
