* one bit column, the drawn core, written by scripts/netlists.py
.include gc3t.spice
.include precharge.spice
.include sense_amp.spice
.include trim_dac.spice
.include write_driver.spice
.subckt column CLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D Q TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* cells
XC0 WWL0 WBL RWL0 RBL VSS gc3t
XC1 WWL1 WBL RWL1 RBL VSS gc3t
XC2 WWL2 WBL RWL2 RBL VSS gc3t
XC3 WWL3 WBL RWL3 RBL VSS gc3t
XC4 WWL4 WBL RWL4 RBL VSS gc3t
XC5 WWL5 WBL RWL5 RBL VSS gc3t
XC6 WWL6 WBL RWL6 RBL VSS gc3t
XC7 WWL7 WBL RWL7 RBL VSS gc3t
XC8 WWL8 WBL RWL8 RBL VSS gc3t
XC9 WWL9 WBL RWL9 RBL VSS gc3t
XC10 WWL10 WBL RWL10 RBL VSS gc3t
XC11 WWL11 WBL RWL11 RBL VSS gc3t
XC12 WWL12 WBL RWL12 RBL VSS gc3t
XC13 WWL13 WBL RWL13 RBL VSS gc3t
XC14 WWL14 WBL RWL14 RBL VSS gc3t
XC15 WWL15 WBL RWL15 RBL VSS gc3t

* reference bitline dummy
XMY RBLR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.92 as=1.92 pd=22.72 ps=22.72 $ the 16 cell read devices in one, same junction area, perimeter and off leakage on both bitlines

* bitline precharge, the bitline wires come from the drawn column
XPB PRE_N RBL VDD VSS precharge
XPR PRE_N RBLR VDD VSS precharge

* sensing
XSA RBL RBLR PD EQ SAE ISO QLE Q VBREF VDD VSS sense_amp
XDAC RBL RBLR VBREF REN TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_dac
XWD CLK D Q WBEN WBSEL WBL VDD VSS write_driver
.ends column
