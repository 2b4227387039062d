* sc2: second integrator's capacitors, sampling, top-plate, DAC and reset switches

.subckt sc2 inp inn bsp bsn xp xn outp outn vref vocm p1 p1d p1d_b p2 p2d p2d_b dac_p dac_n cal cal_b vdd vss

* capacitors, built from one 0.125 pF unit; Cs2 and Cd2 share their top plates tp and tn
* The P path charges xn, the OTA input that drives outp, so y2 grows with y1.
xcsp1 tp bsp cap_cmim w=9.13u l=9.13u  ; Cs2 = 2 units = 0.25 pF, a2 = 0.5
xcsp2 tp bsp cap_cmim w=9.13u l=9.13u
xcsn1 tn bsn cap_cmim w=9.13u l=9.13u
xcsn2 tn bsn cap_cmim w=9.13u l=9.13u
xcdp tp dp cap_cmim w=9.13u l=9.13u    ; Cd2 = 1 unit = 0.125 pF, a2 c = 0.25
xcdn tn dn cap_cmim w=9.13u l=9.13u
xcip1 xn outp cap_cmim w=9.13u l=9.13u  ; Ci2 = 4 units = 0.5 pF
xcip2 xn outp cap_cmim w=9.13u l=9.13u
xcip3 xn outp cap_cmim w=9.13u l=9.13u
xcip4 xn outp cap_cmim w=9.13u l=9.13u
xcin1 xp outn cap_cmim w=9.13u l=9.13u
xcin2 xp outn cap_cmim w=9.13u l=9.13u
xcin3 xp outn cap_cmim w=9.13u l=9.13u
xcin4 xp outn cap_cmim w=9.13u l=9.13u

* p1d: Cs2 bottom plates sample y1 (near 0.70 V, so transmission gates)
xsmp1n bsp p1d inp vss sg13_lv_nmos w=1u l=0.13u
xsmp1p bsp p1d_b inp vdd sg13_lv_pmos w=2u l=0.13u   ; 12 kOhm at 0.70 V, slow
xsmp2n bsn p1d inn vss sg13_lv_nmos w=1u l=0.13u
xsmp2p bsn p1d_b inn vdd sg13_lv_pmos w=2u l=0.13u

* p2d: Cs2 bottom plates shorted P to N
xsh1n bsp p2d bsn vss sg13_lv_nmos w=1u l=0.13u
xsh1p bsp p2d_b bsn vdd sg13_lv_pmos w=2u l=0.13u

* p1d: Cd2 plates shorted, they share charge to 0.25 V
xsh2 dp p1d dn vss sg13_lv_nmos w=1u l=0.13u

* top plates: vref in p1, summing nodes in p2
xtop1 tp p1 vref vss sg13_lv_nmos w=2u l=0.13u  ; 25 kOhm at 0.5 V, slow, on 0.375 pF
xtop2 tn p1 vref vss sg13_lv_nmos w=2u l=0.13u
xtop3 tp p2 xn vss sg13_lv_nmos w=2u l=0.13u
xtop4 tn p2 xp vss sg13_lv_nmos w=2u l=0.13u

* DAC: v = +1 puts dp at vref and dn at vss
xdac1 dp dac_p vref vss sg13_lv_nmos w=2u l=0.13u
xdac2 dp dac_n vss vss sg13_lv_nmos w=1u l=0.13u
xdac3 dn dac_p vss vss sg13_lv_nmos w=1u l=0.13u
xdac4 dn dac_n vref vss sg13_lv_nmos w=2u l=0.13u

* reset: outputs shorted (the CMFB sets their level), summing nodes at vref
xrst1n outp cal outn vss sg13_lv_nmos w=1u l=0.13u
xrst1p outp cal_b outn vdd sg13_lv_pmos w=2u l=0.13u
xrst2 xp cal vref vss sg13_lv_nmos w=2u l=0.13u  ; clears Cs2 and Cd2's p2 charge at slow
xrst3 xn cal vref vss sg13_lv_nmos w=2u l=0.13u
.ends sc2
