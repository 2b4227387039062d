* dsm: second-order SC delta-sigma modulator, the analog core with the logic's output buffers
* cal and code4..code0 come from cal_sar; q is the bitstream

* The wiring between the blocks is drawn (layout/dsm.py) and extracted on the assembly. Decks that
* hold this level around the extracted leaves alone add its estimate from benches/dsm_wires.inc.

.subckt dsm vinp vinn vref clk cal code4 code3 code2 code1 code0 q vdd vss

* logic outputs into the analog through kit buffers
xbufcal  calb0 cal vdd vss sg13g2_buf_1
xinvcal  cal_b calb0 vdd vss sg13g2_inv_1
xbufcal2 cal_a calb0 vdd vss sg13g2_buf_1
xbufc4 c4 code4 vdd vss sg13g2_buf_1
xbufc3 c3 code3 vdd vss sg13g2_buf_1
xbufc2 c2 code2 vdd vss sg13g2_buf_1
xbufc1 c1 code1 vdd vss sg13g2_buf_1
xbufc0 c0 code0 vdd vss sg13g2_buf_1

* bias and clocks
xbias c4 c3 c2 c1 c0 vbn vbp vocm vsense vdd vss bias
xclk clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strobe dac_p dac_n vdd vss clkgen

* loop
xint1 vinp vinn y1p y1n y1p y1n x1p x1n t1p t1n b1p b1n ctl1 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal_a cal_b vdd vss int1
xint2 y1p y1n y2p y2n y2p y2n x2p x2n bs2p bs2n ctl2 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal_a cal_b vdd vss int2
xcmp y2p y2n vsense vref cal_a cal_b strobe q qb vbn vdd vss cmp

.ends dsm
