* trim: bias search by cal_sar inside the whole modulator, from a cold start

* inputs at their common mode
.param vin_p = 0.25 vin_n = 0.25
.include $ROOT/benches/modulator_cold_start.inc
.include $ROOT/benches/dsm_wires.inc

* The search ends 42 cycles after release. The bias is read over four more cycles, because the
* final code can change as cal falls and the sense tap is still moving then.
.param tend = {trelease + 47*tclk}

.tran 1n {tend} 0 3n
.control
save v(vdd) v(clk) v(rst_n) v(cal) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xbias.top) v(vref) @n.xdut.xbias.xr0.nr1[ibody]
run

* Ibias is the current in the sense string and Rsense the string's own resistance below the top
* tap, so Ibias Rsense is the top tap's voltage.
let sense = v(xdut.xbias.top)
let isense = @n.xdut.xbias.xr0.nr1[ibody]
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(clk) v(rst_n) v(cal) v(code4) v(code3) v(code2) v(code1) v(code0) sense v(vref) isense v(vdd)
.endc
.end
