* trim: bias search by cal_sar inside the whole modulator, from a cold start

* inputs at their common mode
.param vin_p = 0.25 vin_n = 0.25
.include $ROOT/benches/modulator_cold_start.inc
.include $ROOT/benches/dsm_wires.inc

* The search ends 42 cycles after release. The bias is read over four more cycles, because the
* final code can change as cal falls and the sense tap is still moving then.
.param tend = {trelease + 47*tclk}

* Ibias is vsense over the resistance of a replica of the sense string below vsense, because the
* drawn bias's string keeps neither an inner node nor a device that a deck can name. The replica
* sits at a constant 0.5 V, since one that followed vsense stopped a run over mismatch with a
* timestep too small in its own resistor, and it differs from the string only by its mismatch.
vrep rep9 0 0.5
xrep9 rep9 rep8 0 rppd w=0.5u l=41.58u
xrep8 rep8 rep7 0 rppd w=0.5u l=48.96u
xrep7 rep7 rep6 0 rppd w=0.5u l=48.96u
xrep6 rep6 rep5 0 rppd w=0.5u l=48.96u
xrep5 rep5 rep4 0 rppd w=0.5u l=48.96u
xrep4 rep4 rep3 0 rppd w=0.5u l=48.96u
xrep3 rep3 rep2 0 rppd w=0.5u l=48.96u
xrep2 rep2 rep1 0 rppd w=0.5u l=48.96u
xrep1 rep1 rep0 0 rppd w=0.5u l=48.96u
xrep0 rep0 0 0 rppd w=0.5u l=48.96u

.tran 1n {tend} 0 3n
.control
save v(vdd) v(clk) v(rst_n) v(cal) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xbias.top) v(vref) v(xdut.vsense) i(vrep)
run

* Ibias is the current in the sense string and Rsense the string's own resistance below the top
* tap, so Ibias Rsense is the top tap's voltage.
let sense = v(xdut.xbias.top)
let isense = -v(xdut.vsense) * i(vrep) / 0.5
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(clk) v(rst_n) v(cal) v(code4) v(code3) v(code2) v(code1) v(code0) sense v(vref) isense v(vdd)
.endc
.end
