* a column as the schematic gives it, cut down
.subckt column CLK VDD VSS
XSA RBL RBLR PD EQ SAE ISO QLE Q VBREF VDD VSS sense_amp
.ends column
