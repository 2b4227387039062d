* ota1_settle: settling of the first integrator at the end of p2 against the bottom-plate step

.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp

.param tclk = 312.5n
.param stretch = 0.3u
.param tc = {tclk + stretch}
.param tw = {145n + stretch}

* supply, references and bias
* vref gets 10 nF so that its own recovery stays out of the settling error
vdd vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 1k
cref vref 0 10n
vocm vocm_src 0 0.70
rocm vocm_src vocm 350k
cocm vocm 0 20p
ibn vdd vbn 2u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
ibp vbp 0 2u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u

* Clocks. stretch lengthens p2 (and the cycle) so that the same run gives the settled value.
vp2 p2_src 0 pulse({vdd} 0 {tw} 1n 1n {tc-tw-2n} {tc})
vp2b p2_b_src 0 pulse(0 {vdd} {tw} 1n 1n {tc-tw-2n} {tc})
vp2d p2d_src 0 pulse({vdd} 0 {tw+4n} 1n 1n {tc-tw-6n} {tc})
vp2db p2d_b_src 0 pulse(0 {vdd} {tw+4n} 1n 1n {tc-tw-6n} {tc})
vp1 p1_src 0 pulse(0 {vdd} {tw+10n} 1n 1n 145n {tc})
vp1b p1_b_src 0 pulse({vdd} 0 {tw+10n} 1n 1n 145n {tc})
vp1d p1d_src 0 pulse(0 {vdd} {tw+10n} 1n 1n 149n {tc})
vp1db p1d_b_src 0 pulse({vdd} 0 {tw+10n} 1n 1n 149n {tc})
vdacn dac_n_src 0 pulse({vdd} 0 {tw+4n} 1n 1n {tc-tw-6n} {tc})
vdacp dac_p_src 0 0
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

* Reset in cycles 0, 1, 3 and 5, released for one integration in cycles 2, 4 and 6
vcal cal_src 0 pwl(0 {vdd} {2*tc-6n} {vdd} {2*tc-5n} 0 {2*tc+tw+7n} 0 {2*tc+tw+8n} {vdd}
+ {4*tc-6n} {vdd} {4*tc-5n} 0 {4*tc+tw+7n} 0 {4*tc+tw+8n} {vdd}
+ {6*tc-6n} {vdd} {6*tc-5n} 0 {6*tc+tw+7n} 0 {6*tc+tw+8n} {vdd})
vcalb cal_b_src 0 pwl(0 0 {2*tc-6n} 0 {2*tc-5n} {vdd} {2*tc+tw+7n} {vdd} {2*tc+tw+8n} 0
+ {4*tc-6n} 0 {4*tc-5n} {vdd} {4*tc+tw+7n} {vdd} {4*tc+tw+8n} 0
+ {6*tc-6n} 0 {6*tc-5n} {vdd} {6*tc+tw+7n} {vdd} {6*tc+tw+8n} 0)
rcal cal_src cal 200
rcalb cal_b_src cal_b 200

* Input sampled in the p1 before each integration: -0.25, 0 and +0.25 V differential. With
* v = -1 the bottom plates step by 0.25, 0.5 and 0.75 V differential.
vinp vinp_src 0 pwl(0 0.125 {tc+tw+5n} 0.125 {tc+tw+6n} 0.125 {3*tc+tw+5n} 0.125 {3*tc+tw+6n} 0.25
+ {5*tc+tw+5n} 0.25 {5*tc+tw+6n} 0.375)
vinn vinn_src 0 pwl(0 0.375 {tc+tw+5n} 0.375 {tc+tw+6n} 0.375 {3*tc+tw+5n} 0.375 {3*tc+tw+6n} 0.25
+ {5*tc+tw+5n} 0.25 {5*tc+tw+6n} 0.125)
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* int1, loaded by int2 and the comparator's input capacitance
xint1 vinp vinn y1p y1n y1p y1n x1p x1n t1p t1n b1p b1n ctl1 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd 0 int1
xint2 y1p y1n y2p y2n y2p y2n x2p x2n bs2p bs2n ctl2 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd 0 int2
cy2p y2p 0 20f
cy2n y2n 0 20f

* Nodes that only capacitors reach are held at t = 0 only, through 10 kOhm (CMFB nodes by
* the rule that their SC network settles to), and left free afterwards.
bhc1 ctl1 0 i = (time > 0 ? 0 : 1e-4) * (v(ctl1) - (v(vbp) + 0.5 * (v(y1p) + v(y1n)) - v(vocm)))
bhc2 ctl2 0 i = (time > 0 ? 0 : 1e-4) * (v(ctl2) - (v(vbp) + 0.5 * (v(y2p) + v(y2n)) - v(vocm)))
bhsp bs2p 0 i = (time > 0 ? 0 : 1e-4) * (v(bs2p) - v(vocm))
bhsn bs2n 0 i = (time > 0 ? 0 : 1e-4) * (v(bs2n) - v(vocm))

.options method = gear reltol = 1e-5
.control
save v(y1p) v(y1n)

* p2 is 0.3 us longer than in the modulator, ten more time constants at slow. Up to p2's
* normal end, 144 ns in, the integration follows the modulator's, and by the lengthened end it
* has settled. Integration k (2, 4, 6) starts at k (tclk + 0.3 us).
tran 0.5n 4.2u
let y1 = v(y1p) - v(y1n)
meas tran y1_a find y1 at = 1.3690u
meas tran y1_b find y1 at = 2.5940u
meas tran y1_c find y1 at = 3.8190u
meas tran y1_a_ref find y1 at = 1.6690u
meas tran y1_b_ref find y1 at = 2.8940u
meas tran y1_c_ref find y1 at = 4.1190u
let settle_err_uv_at_0p25 = 1e6 * abs(y1_a - y1_a_ref)
let settle_err_uv_at_0p5 = 1e6 * abs(y1_b - y1_b_ref)
let settle_err_uv_at_0p75 = 1e6 * abs(y1_c - y1_c_ref)
echo "settle_err_uv_at_0p25 = $&settle_err_uv_at_0p25"
echo "settle_err_uv_at_0p5 = $&settle_err_uv_at_0p5"
echo "settle_err_uv_at_0p75 = $&settle_err_uv_at_0p75"
.endc
.end
