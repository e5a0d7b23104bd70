* read bitline precharge
.subckt precharge PRE_N BL VDD
XMP BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores 25 fF by 1 V well inside the 8 ns idle at ss 0 C
.ends precharge
