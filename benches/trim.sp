* trim: bias search by cal_sar inside the whole modulator, from a cold start

* inputs at their common mode
.param vin_p = 0.25 vin_n = 0.25
.include $ROOT/benches/modulator_cold_start.inc

.param tend = {trelease + 46*tclk}

.options method = gear reltol = 1e-4
.tran 1n {tend} 0 5n
.control
save v(vdd) v(vref) v(cal) v(rst_n) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xbias.top) @n.xdut.xbias.xr0.nr1[ibody]
save @n.xdut.xint1.xota.xcore.xtail1.nsg13_lv_nmos[ids]
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let stop = time[last]

* Ibias is the current in the sense string and Rsense the string's own resistance below the top
* tap, so Ibias Rsense is the top tap's voltage.
meas tran i_before avg @n.xdut.xbias.xr0.nr1[ibody] from = 5.5u to = 5.95u
meas tran v_before avg v(xdut.xbias.top) from = 5.5u to = 5.95u
meas tran ref_before avg v(vref) from = 5.5u to = 5.95u
let from = stop - 0.5u
meas tran i_after avg @n.xdut.xbias.xr0.nr1[ibody] from = $&from to = $&stop
meas tran v_after avg v(xdut.xbias.top) from = $&from to = $&stop
meas tran ref_after avg v(vref) from = $&from to = $&stop
meas tran tail_after avg @n.xdut.xint1.xota.xcore.xtail1.nsg13_lv_nmos[ids] from = $&from to = $&stop
meas tran t_release when v(rst_n) = $&half rise = 1
meas tran t_cal when v(cal) = $&half fall = 1

let untrimmed_pct = (v_before / ref_before - 1) * 100
let err_pct = abs(v_after / ref_after - 1) * 100
let i_ua = abs(i_after) * 1e6
let rsense_kohm = v_after / abs(i_after) / 1e3
let tail_unit_ua = tail_after * 1e6
let final_code = 16 * (v(code4)[last] gt half) + 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)
let search_cycles = (t_cal - t_release) / 312.5e-9
echo "untrimmed_pct = $&untrimmed_pct"
echo "err_pct = $&err_pct"
echo "i_ua = $&i_ua"
echo "rsense_kohm = $&rsense_kohm"
echo "tail_unit_ua = $&tail_unit_ua"
echo "final_code = $&final_code"
echo "search_cycles = $&search_cycles"

* the search, for the datasheet
let sense = v(xdut.xbias.top)
set wr_singlescale
set wr_vecnames
wrdata trim.txt sense v(vref) v(cal)
.endc
.end
