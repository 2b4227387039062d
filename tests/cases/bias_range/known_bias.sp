* Stand-in for the bias in benches/bias_range.sp, for the deck's known-answer check
* (doc/bias.rst, Trim range): top = 0.403 V + 10 mV a code and vsense 5 mV below it. By hand,
* code 0 reads -19.4 %, code 16 +12.6 %, code 31 +42.6 %, and the search holds code 9 at
* -1.4 % with +5 mV of comparator offset (code 10, +0.6 %, with -5 mV), so trim_err_pct = 1.4.
.subckt bias code4 code3 code2 code1 code0 vbn vbp vocm vsense vdd vss
btop top vss v = 0.403 + 0.01 * (16 * (v(code4) > 0.6) + 8 * (v(code3) > 0.6) + 4 * (v(code2) > 0.6) + 2 * (v(code1) > 0.6) + (v(code0) > 0.6))
bsense vsense vss v = v(top) - 0.005
.ends
