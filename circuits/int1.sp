* int1: first integrator, bootstrapped input switches, sc1 and ota1

* ota1 drives amp_outp and amp_outn; Ci1's output plates and the CMFB sense sit on outp and
* outn. The two pairs are one net in the modulator. They are separate pins so that the loop
* bench can open both loops there, and xp, xn, tp, tn, bp, bn and ctl are pins so that the
* frozen benches can tie and probe them on the drawn cell.
.subckt int1 vinp vinn outp outn amp_outp amp_outn xp xn tp tn bp bn ctl vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd vss

* input switches onto Cs1's bottom plates
xswp vinp bp p1d p1d_b vdd vss bootsw
xswn vinn bn p1d p1d_b vdd vss bootsw

xsc bp bn tp tn xp xn outp outn vref vocm p1 p1d p2 p2d dac_p dac_n cal cal_b vdd vss sc1
xota xp xn amp_outp amp_outn outp outn ctl vocm vbn p1 p1_b p2 p2_b vdd vss ota1
.ends int1
