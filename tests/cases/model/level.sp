* level above a listed cell, with the cell's own copy
.subckt amp in out
r1 in out 1k
.ends amp
.subckt level in out
xamp in out amp
xinv out2 out vdd 0 sg13g2_inv_1
.ends level
