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
C_PRE_N PRE_N VSS 2f $ wire estimate, timing block to the first column
C_PD PD VSS 2f $ wire estimate, same
C_EQ EQ VSS 2f $ wire estimate, same
C_SAE SAE VSS 2f $ wire estimate, same
C_ISO ISO VSS 2f $ wire estimate, same
C_REN REN VSS 5f $ wire estimate, timing block to the first column and the reference column
C_QLE QLE VSS 2f $ wire estimate, timing block to the first column
C_WBEN WBEN VSS 2f $ wire estimate, same
C_WBSEL WBSEL VSS 2f $ wire estimate, same
C_VBREF VBREF VSS 5f $ wire estimate, reference column to the first column
C_RWW RWW VSS 5f $ wire estimate, timing block to the reference column
C_WCLK WCLK VSS 2f $ wire estimate, timing block to the first column
C_CLK CLK VSS 5f $ wire estimate, pin to the timing block

* row wires
C_RWL0 RWL0 VSS 2f $ wire estimate, row driver to the first column
C_WWL0 WWL0 VSS 2f $ wire estimate, same
C_RWL1 RWL1 VSS 2f $ wire estimate, row driver to the first column
C_WWL1 WWL1 VSS 2f $ wire estimate, same
C_RWL2 RWL2 VSS 2f $ wire estimate, row driver to the first column
C_WWL2 WWL2 VSS 2f $ wire estimate, same
C_RWL3 RWL3 VSS 2f $ wire estimate, row driver to the first column
C_WWL3 WWL3 VSS 2f $ wire estimate, same
C_RWL4 RWL4 VSS 2f $ wire estimate, row driver to the first column
C_WWL4 WWL4 VSS 2f $ wire estimate, same
C_RWL5 RWL5 VSS 2f $ wire estimate, row driver to the first column
C_WWL5 WWL5 VSS 2f $ wire estimate, same
C_RWL6 RWL6 VSS 2f $ wire estimate, row driver to the first column
C_WWL6 WWL6 VSS 2f $ wire estimate, same
C_RWL7 RWL7 VSS 2f $ wire estimate, row driver to the first column
C_WWL7 WWL7 VSS 2f $ wire estimate, same
C_RWL8 RWL8 VSS 2f $ wire estimate, row driver to the first column
C_WWL8 WWL8 VSS 2f $ wire estimate, same
C_RWL9 RWL9 VSS 2f $ wire estimate, row driver to the first column
C_WWL9 WWL9 VSS 2f $ wire estimate, same
C_RWL10 RWL10 VSS 2f $ wire estimate, row driver to the first column
C_WWL10 WWL10 VSS 2f $ wire estimate, same
C_RWL11 RWL11 VSS 2f $ wire estimate, row driver to the first column
C_WWL11 WWL11 VSS 2f $ wire estimate, same
C_RWL12 RWL12 VSS 2f $ wire estimate, row driver to the first column
C_WWL12 WWL12 VSS 2f $ wire estimate, same
C_RWL13 RWL13 VSS 2f $ wire estimate, row driver to the first column
C_WWL13 WWL13 VSS 2f $ wire estimate, same
C_RWL14 RWL14 VSS 2f $ wire estimate, row driver to the first column
C_WWL14 WWL14 VSS 2f $ wire estimate, same
C_RWL15 RWL15 VSS 2f $ wire estimate, row driver to the first column
C_WWL15 WWL15 VSS 2f $ wire estimate, same
.ends bogbean_latch
