* made-up cell library for the deck composition test
.subckt sg13g2_inv_1 Y A VDD VSS
r1 Y A 1k
.ends
.subckt sg13g2_buf_1 X A VDD VSS
r1 X A 1k
.ends
