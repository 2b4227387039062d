* sc1: first integrator's capacitors, top-plate, DAC and reset switches

.subckt sc1 bp bn tp tn xp xn outp outn vref vocm p1 p1d p2 p2d dac_p dac_n cal cal_b vdd vss

* sampling capacitors, top plates on tp and tn
* Cs1 and Ci1 are built of one 0.25 pF unit, so that both fill a common-centroid array.
xcsp1 tp bp cap_cmim w=12.91u l=12.91u  ; Cs1 = 2 units = 0.5 pF
xcsp2 tp bp cap_cmim w=12.91u l=12.91u
xcsn1 tn bn cap_cmim w=12.91u l=12.91u
xcsn2 tn bn cap_cmim w=12.91u l=12.91u

* integrating capacitors, eight units a side
* The P path (bp) charges xn, the OTA input that drives outp, so y1 grows with u - v.
xcip1 xn outp cap_cmim w=12.91u l=12.91u  ; Ci1 = 4 Cs1 = 2 pF, a1 = 0.25
xcip2 xn outp cap_cmim w=12.91u l=12.91u
xcip3 xn outp cap_cmim w=12.91u l=12.91u
xcip4 xn outp cap_cmim w=12.91u l=12.91u
xcip5 xn outp cap_cmim w=12.91u l=12.91u
xcip6 xn outp cap_cmim w=12.91u l=12.91u
xcip7 xn outp cap_cmim w=12.91u l=12.91u
xcip8 xn outp cap_cmim w=12.91u l=12.91u
xcin1 xp outn cap_cmim w=12.91u l=12.91u
xcin2 xp outn cap_cmim w=12.91u l=12.91u
xcin3 xp outn cap_cmim w=12.91u l=12.91u
xcin4 xp outn cap_cmim w=12.91u l=12.91u
xcin5 xp outn cap_cmim w=12.91u l=12.91u
xcin6 xp outn cap_cmim w=12.91u l=12.91u
xcin7 xp outn cap_cmim w=12.91u l=12.91u
xcin8 xp outn cap_cmim w=12.91u l=12.91u

* top plates: vref in p1, summing nodes in p2
* Nodes near 0.5 V see only about 50 kOhm per um of NMOS at the slow corner, hence 4 um.
xtop1 tp p1 vref vss sg13_lv_nmos w=4u l=0.13u  ; 12 kOhm at 0.5 V, slow
xtop2 tn p1 vref vss sg13_lv_nmos w=4u l=0.13u
xtop3 tp p2 xn vss sg13_lv_nmos w=12u l=0.13u    ; 12 kOhm at 0.5 V, slow
xtop4 tn p2 xp vss sg13_lv_nmos w=12u l=0.13u

* DAC: v = +1 puts bp at vref and bn at vss
xdac1 bp dac_p vref vss sg13_lv_nmos w=12u l=0.13u  ; 12 kOhm at 0.5 V, slow
xdac2 bp dac_n vss vss sg13_lv_nmos w=2u l=0.13u   ; 0.5 kOhm at 0 V
xdac3 bn dac_p vss vss sg13_lv_nmos w=2u l=0.13u
xdac4 bn dac_n vref vss sg13_lv_nmos w=12u l=0.13u

* reset: outputs shorted (the CMFB sets their level), summing nodes at vref
xrst1n outp cal outn vss sg13_lv_nmos w=1u l=0.13u
xrst1p outp cal_b outn vdd sg13_lv_pmos w=2u l=0.13u  ; outputs near 0.70 V need the PMOS
xrst2 xp cal vref vss sg13_lv_nmos w=4u l=0.13u  ; clears Cs1's p2 charge in 30 ns at slow
xrst3 xn cal vref vss sg13_lv_nmos w=4u l=0.13u
.ends sc1
