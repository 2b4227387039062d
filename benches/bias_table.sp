* Bias code table: the sense string settled at every code, after a cold start at code 10000

.param start = 10u
.param hold = 8u

* supply of the bias alone, and of its code buffers
vsup vdd 0 pwl(0 0 1u {vdd})
vbuf vbuf 0 pwl(0 0 1u {vdd})

* codes 0 to 31 in turn from start, each held for hold, as a binary count
vb4 b4 0 pwl(0 {vdd} {start} {vdd} {start + 1n} 0 {start + 16*hold} 0 {start + 16*hold + 1n} {vdd})
vb3 b3 0 pulse(0 {vdd} {start + 8*hold} 1n 1n {8*hold - 1n} {16*hold})
vb2 b2 0 pulse(0 {vdd} {start + 4*hold} 1n 1n {4*hold - 1n} {8*hold})
vb1 b1 0 pulse(0 {vdd} {start + 2*hold} 1n 1n {2*hold - 1n} {4*hold})
vb0 b0 0 pulse(0 {vdd} {start + hold} 1n 1n {hold - 1n} {2*hold})
xc4 code4 b4 vbuf 0 sg13g2_buf_1
xc3 code3 b3 vbuf 0 sg13g2_buf_1
xc2 code2 b2 vbuf 0 sg13g2_buf_1
xc1 code1 b1 vbuf 0 sg13g2_buf_1
xc0 code0 b0 vbuf 0 sg13g2_buf_1

xbias code4 code3 code2 code1 code0 vbn vbp vocm vsense vdd 0 bias

.option method=gear reltol=1e-4
.tran 10n {start + 32*hold} 0 20n
.control
save v(code4) v(code3) v(code2) v(code1) v(code0) v(xbias.top) v(vsense) i(vsup)
run
let supply = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata bias_table.txt v(code4) v(code3) v(code2) v(code1) v(code0) v(xbias.top) v(vsense) supply
.endc
.end
