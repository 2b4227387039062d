.subckt amp in out
r1 in out 2k
.ends amp
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
