* int1_offset: input-referred offset of the first integrator from its drift in a clocked run

.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp

.param tclk = 312.5n
.param vtest = 0

* supply, references and bias
vdd vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 1k
cref vref 0 100p
vocm vocm_src 0 0.70
rocm vocm_src vocm 350k
cocm vocm 0 20p
ibn vdd vbn 2u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
ibp vbp 0 2u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u

* input at its common mode, vtest apart (0 but for the check of the deck)
vinp vinp_src 0 {0.25 + vtest / 2}
rinp vinp_src vinp 1k
vinn vinn_src 0 {0.25 - vtest / 2}
rinn vinn_src vinn 1k

* clocks: two cycles of reset, then v alternates from cycle to cycle (+1 in even cycles)
vp2 p2_src 0 pulse({vdd} 0 145n 1n 1n {tclk-147n} {tclk})
vp2b p2_b_src 0 pulse(0 {vdd} 145n 1n 1n {tclk-147n} {tclk})
vp2d p2d_src 0 pulse({vdd} 0 149n 1n 1n {tclk-151n} {tclk})
vp2db p2d_b_src 0 pulse(0 {vdd} 149n 1n 1n {tclk-151n} {tclk})
vp1 p1_src 0 pulse(0 {vdd} 155n 1n 1n 145n {tclk})
vp1b p1_b_src 0 pulse({vdd} 0 155n 1n 1n 145n {tclk})
vp1d p1d_src 0 pulse(0 {vdd} 155n 1n 1n 149n {tclk})
vp1db p1d_b_src 0 pulse({vdd} 0 155n 1n 1n 149n {tclk})
vdacp dac_p_src 0 pulse({vdd} 0 149n 1n 1n {2*tclk-151n} {2*tclk})
vdacn dac_n_src 0 pulse(0 {vdd} {tclk-1n} 1n 1n 149n {2*tclk})
vcal cal_src 0 pwl(0 {vdd} {2*tclk-6n} {vdd} {2*tclk-5n} 0)
vcalb cal_b_src 0 pwl(0 0 {2*tclk-6n} 0 {2*tclk-5n} {vdd})
rp1 p1_src p1 200
rp1b p1_b_src p1_b 200
rp1d p1d_src p1d 200
rp1db p1d_b_src p1d_b 200
rp2 p2_src p2 200
rp2b p2_b_src p2_b 200
rp2d p2d_src p2d 200
rp2db p2d_b_src p2d_b 200
rdacp dac_p_src dac_p 200
rdacn dac_n_src dac_n 200
rcal cal_src cal 200
rcalb cal_b_src cal_b 200

xint1 vinp vinn outp outn outp outn xp xn tp tn bp bn ctl vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd 0 int1
xint2 outp outn y2p y2n y2p y2n x2p x2n bs2p bs2n ctl2 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd 0 int2
cy2p y2p 0 20f
cy2n y2n 0 20f

* CMFB nodes held at t = 0 only, through 10 kOhm, by the rule that their SC network settles to
bhc ctl 0 i = (time > 0 ? 0 : 1e-4) * (v(ctl) - (v(vbp) + 0.5 * (v(outp) + v(outn)) - v(vocm)))
bhd ctl2 0 i = (time > 0 ? 0 : 1e-4) * (v(ctl2) - (v(vbp) + 0.5 * (v(y2p) + v(y2n)) - v(vocm)))
bhsp bs2p 0 i = (time > 0 ? 0 : 1e-4) * (v(bs2p) - (v(vocm)))
bhsn bs2n 0 i = (time > 0 ? 0 : 1e-4) * (v(bs2n) - (v(vocm)))

.options method = gear reltol = 1e-4
.control
save v(outp) v(outn)
tran 1n 3.6u

* y1 at the end of p2 in cycles 2, 3, 10 and 11. A pair of cycles cancels the DAC, so the
* integrator gains a1 times the input offset a cycle, and four cycles of pairs give 4 a1 = 1.
let y1 = v(outp) - v(outn)
meas tran y_2 find y1 at = 769n
meas tran y_3 find y1 at = 1081.5n
meas tran y_10 find y1 at = 3269n
meas tran y_11 find y1 at = 3581.5n
let vos_mv = 1000 * (y_10 + y_11 - y_2 - y_3) / 4
echo "vos_mv = $&vos_mv"
.endc
.end
