* 3t gain cell
.subckt gc3t WWL WBL RWL RBL VSS
XMW SN WWL WBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l 0.5 keeps leakage near 2 pA at ff 70 C and still writes 0.72 V at fs 0 C (l 1.0 gave 0.66 V)
XMS MID SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ w/l 0.35 gives about 3.7 uA from an aged '1' at fs 0 C and no more, for the read energy; 0.5 um2 of gate holds 4 fF
XMR RBL RWL MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least junction on the read bitline
.ends gc3t
