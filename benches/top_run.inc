* The top run and its figures, shared by the top decks of the leaves and of the drawn modulator

* 42 cycles of search, 256 measured and two to spare
.param cycles = 300
.param run_cycles = {cycles}
.param tend = {trelease + run_cycles*tclk}

.tran 1n {tend} 0 3n
.control
save v(vdd) v(clk) v(rst_n) v(cal) v(q) i(vdd) i(vrefs)
save v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xbias.top) v(vref)
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let supply = v(vdd)[last]
meas tran t_cal when v(cal) = $&half fall = 1
let t_end = t_cal + 256 * 312.5e-9
meas tran i_vdd avg i(vdd) from = $&t_cal to = $&t_end
meas tran i_vref avg i(vrefs) from = $&t_cal to = $&t_end
let power_uw = -(supply * i_vdd + 0.5 * i_vref) * 1e6
echo "power_uw = $&power_uw"

* Ibias Rsense is the sense string's top tap, as in the trim deck
let sense = v(xdut.xbias.top)
set wr_singlescale
set wr_vecnames
wrdata top.txt v(clk) v(rst_n) v(cal) v(q) v(code4) v(code3) v(code2) v(code1) v(code0) sense v(vref)
.endc
