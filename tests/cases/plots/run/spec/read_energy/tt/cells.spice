* The cells of bench read_energy
* column, extracted by Magic
.subckt column CLK Q VDD VSS
.ends
