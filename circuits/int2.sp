* int2: second integrator, sc2 and ota2

.subckt int2 inp inn outp outn vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd vss

xsc inp inn xp xn outp outn vref vocm p1 p1d p1d_b p2 p2d p2d_b dac_p dac_n cal cal_b vdd vss sc2
xota xp xn outp outn vocm vbn p1 p1_b p2 p2_b vdd vss ota2

* wire loads
xw1 xp vss cparasitic c=2f
xw2 xn vss cparasitic c=2f
xw3 outp vss cparasitic c=2f
xw4 outn vss cparasitic c=2f
.ends int2
