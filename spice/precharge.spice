* read bitline precharge to one threshold under VDD
.subckt precharge PRE_N BL VDD VSS
XMF PV VDD VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source follower, rests the bitline near VDD - Vtn so the pre-discharge only trims it
XMP BL PRE_N PV VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores 25 fF by 0.5 V well inside the 8 ns idle at ss 0 C
.ends precharge
