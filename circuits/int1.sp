* int1: first integrator, bootstrapped input switches, sc1 and ota1

.subckt int1 vinp vinn outp outn vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd vss

* input switches onto Cs1's bottom plates
xswp vinp bp p1d p1d_b vdd vss bootsw
xswn vinn bn p1d p1d_b vdd vss bootsw

xsc bp bn xp xn outp outn vref vocm p1 p1d p2 p2d dac_p dac_n cal cal_b vdd vss sc1
xota xp xn outp outn vocm vbn p1 p1_b p2 p2_b vdd vss ota1

* wire loads
xw1 bp vss cparasitic c=3f
xw2 bn vss cparasitic c=3f
xw3 xp vss cparasitic c=3f
xw4 xn vss cparasitic c=3f
xw5 outp vss cparasitic c=3f
xw6 outn vss cparasitic c=3f
.ends int1
