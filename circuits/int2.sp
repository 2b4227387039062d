* int2: second integrator, sc2 and ota2

* ota2 drives amp_outp and amp_outn; Ci2's output plates and the CMFB sense sit on outp and
* outn. The two pairs are one net in the modulator. They are separate pins so that the loop
* bench can open both loops there, and xp, xn, bsp, bsn and ctl are pins so that the frozen
* benches can tie and probe them on the drawn cell.
.subckt int2 inp inn outp outn amp_outp amp_outn xp xn bsp bsn ctl vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd vss
xsc inp inn bsp bsn xp xn outp outn vref vocm p1 p1d p1d_b p2 p2d p2d_b dac_p dac_n cal cal_b vdd vss sc2
xota xp xn amp_outp amp_outn outp outn ctl vocm vbn p1 p1_b p2 p2_b vdd vss ota2
.ends int2
