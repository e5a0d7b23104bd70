* The cells of bench sense_margin
* column, extracted by Magic
.subckt column CLK Q VDD VSS
.ends
