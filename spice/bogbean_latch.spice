* bogbean-latch, 16 words of 16 bits, written by scripts/netlists.py
.include timing.spice
.include row_driver.spice
.include ref_column.spice
.include column.spice
.subckt bogbean_latch VDD VSS CLK WE RF A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TRIM3 TRIM2 TRIM1 TRIM0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0

XTIM CLK WE RF A3 A2 A1 A0 AREG3 AREG2 AREG1 AREG0 PRE_N PD EQ SAE ISO REN RWW RWLEN WWLEN WBEN WBSEL QLE WCLK VDD VSS timing
XROW AREG3 AREG2 AREG1 AREG0 RWLEN WWLEN RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 VDD VSS row_driver
XREF RWW REN VBREF VDD VSS ref_column

* columns
XCOL0 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D0 Q0 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL1 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D1 Q1 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL2 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D2 Q2 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL3 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D3 Q3 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL4 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D4 Q4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL5 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D5 Q5 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL6 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D6 Q6 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL7 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D7 Q7 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL8 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D8 Q8 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL9 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D9 Q9 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL10 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D10 Q10 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL11 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D11 Q11 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL12 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D12 Q12 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL13 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D13 Q13 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL14 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D14 Q14 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column
XCOL15 WCLK RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D15 Q15 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column

* control wires
C_PRE_N PRE_N VSS 25f $ wire estimate, across 16 columns of 5 um
C_PD PD VSS 25f $ wire estimate, across 16 columns
C_EQ EQ VSS 25f $ wire estimate, across 16 columns
C_SAE SAE VSS 25f $ wire estimate, across 16 columns
C_ISO ISO VSS 25f $ wire estimate, across 16 columns
C_REN REN VSS 30f $ wire estimate, across 16 columns and the reference column
C_QLE QLE VSS 25f $ wire estimate, across 16 columns
C_WBEN WBEN VSS 25f $ wire estimate, across 16 columns
C_WBSEL WBSEL VSS 25f $ wire estimate, across 16 columns
C_VBREF VBREF VSS 30f $ wire estimate, across 16 columns and the reference column
C_RWW RWW VSS 5f $ wire estimate, timing to the reference column
C_WCLK WCLK VSS 30f $ wire estimate, to 16 write drivers
C_CLK CLK VSS 5f $ wire estimate, pin to the timing block

* row wires
C_RWL0 RWL0 VSS 15f $ wire estimate, row of 16 columns
C_WWL0 WWL0 VSS 15f $ wire estimate
C_RWL1 RWL1 VSS 15f $ wire estimate, row of 16 columns
C_WWL1 WWL1 VSS 15f $ wire estimate
C_RWL2 RWL2 VSS 15f $ wire estimate, row of 16 columns
C_WWL2 WWL2 VSS 15f $ wire estimate
C_RWL3 RWL3 VSS 15f $ wire estimate, row of 16 columns
C_WWL3 WWL3 VSS 15f $ wire estimate
C_RWL4 RWL4 VSS 15f $ wire estimate, row of 16 columns
C_WWL4 WWL4 VSS 15f $ wire estimate
C_RWL5 RWL5 VSS 15f $ wire estimate, row of 16 columns
C_WWL5 WWL5 VSS 15f $ wire estimate
C_RWL6 RWL6 VSS 15f $ wire estimate, row of 16 columns
C_WWL6 WWL6 VSS 15f $ wire estimate
C_RWL7 RWL7 VSS 15f $ wire estimate, row of 16 columns
C_WWL7 WWL7 VSS 15f $ wire estimate
C_RWL8 RWL8 VSS 15f $ wire estimate, row of 16 columns
C_WWL8 WWL8 VSS 15f $ wire estimate
C_RWL9 RWL9 VSS 15f $ wire estimate, row of 16 columns
C_WWL9 WWL9 VSS 15f $ wire estimate
C_RWL10 RWL10 VSS 15f $ wire estimate, row of 16 columns
C_WWL10 WWL10 VSS 15f $ wire estimate
C_RWL11 RWL11 VSS 15f $ wire estimate, row of 16 columns
C_WWL11 WWL11 VSS 15f $ wire estimate
C_RWL12 RWL12 VSS 15f $ wire estimate, row of 16 columns
C_WWL12 WWL12 VSS 15f $ wire estimate
C_RWL13 RWL13 VSS 15f $ wire estimate, row of 16 columns
C_WWL13 WWL13 VSS 15f $ wire estimate
C_RWL14 RWL14 VSS 15f $ wire estimate, row of 16 columns
C_WWL14 WWL14 VSS 15f $ wire estimate
C_RWL15 RWL15 VSS 15f $ wire estimate, row of 16 columns
C_WWL15 WWL15 VSS 15f $ wire estimate
.ends bogbean_latch
