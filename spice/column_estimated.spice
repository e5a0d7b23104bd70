* one bit column with wire estimates, for the macro benches until they take the drawn column, written by scripts/netlists.py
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

* wire estimates
C_RBL RBL VSS 8f $ 16 cell pitches of metal 1
C_RBLR RBLR VSS 8f $ same route as RBL
C_WBL WBL VSS 8f $ same route as RBL
C_PRE_N PRE_N VSS 1.4375f $ a sixteenth of the first cut's estimate across 16 columns
C_PD PD VSS 1.4375f $ a sixteenth of the first cut's estimate across 16 columns
C_EQ EQ VSS 1.4375f $ a sixteenth of the first cut's estimate across 16 columns
C_SAE SAE VSS 1.4375f $ a sixteenth of the first cut's estimate across 16 columns
C_ISO ISO VSS 1.4375f $ a sixteenth of the first cut's estimate across 16 columns
C_REN REN VSS 1.5625f $ a sixteenth of the first cut's estimate across 16 columns
C_QLE QLE VSS 1.4375f $ a sixteenth of the first cut's estimate across 16 columns
C_WBEN WBEN VSS 1.4375f $ a sixteenth of the first cut's estimate across 16 columns
C_WBSEL WBSEL VSS 1.4375f $ a sixteenth of the first cut's estimate across 16 columns
C_VBREF VBREF VSS 1.5625f $ a sixteenth of the first cut's estimate across 16 columns
C_CLK CLK VSS 1.75f $ a sixteenth of the WCLK estimate
C_RWL0 RWL0 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL0 WWL0 VSS 0.8125f $ same
C_RWL1 RWL1 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL1 WWL1 VSS 0.8125f $ same
C_RWL2 RWL2 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL2 WWL2 VSS 0.8125f $ same
C_RWL3 RWL3 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL3 WWL3 VSS 0.8125f $ same
C_RWL4 RWL4 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL4 WWL4 VSS 0.8125f $ same
C_RWL5 RWL5 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL5 WWL5 VSS 0.8125f $ same
C_RWL6 RWL6 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL6 WWL6 VSS 0.8125f $ same
C_RWL7 RWL7 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL7 WWL7 VSS 0.8125f $ same
C_RWL8 RWL8 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL8 WWL8 VSS 0.8125f $ same
C_RWL9 RWL9 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL9 WWL9 VSS 0.8125f $ same
C_RWL10 RWL10 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL10 WWL10 VSS 0.8125f $ same
C_RWL11 RWL11 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL11 WWL11 VSS 0.8125f $ same
C_RWL12 RWL12 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL12 WWL12 VSS 0.8125f $ same
C_RWL13 RWL13 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL13 WWL13 VSS 0.8125f $ same
C_RWL14 RWL14 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL14 WWL14 VSS 0.8125f $ same
C_RWL15 RWL15 VSS 0.8125f $ a sixteenth of the row's estimate
C_WWL15 WWL15 VSS 0.8125f $ same
.ends column
