* The cells of bench model
* column, extracted by Magic
.subckt column CLK Q VDD VSS
.ends
