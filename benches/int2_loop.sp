* int2_loop: second integrator frozen in p2, loop opened at the OTA outputs

.param tclk = 312.5n
.param mode = 0
.param level_xa = 0.5
.param level_ca = 0.7 level_oca = 0.70
.param level_sa = 0.5
.param level_xb = 0.5
.param level_cb = 0.7 level_ocb = 0.70
.param level_sb = 0.5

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

* y1 = 0 at the output common mode
vy1p y1p_src 0 0.70
ry1p y1p_src y1p 1k
vy1n y1n_src 0 0.70
ry1n y1n_src y1n 1k

* Clocks. mode 0: the clocked run starts in p2 with two cycles of reset, and v alternates
* from cycle to cycle. mode 1 and 2: frozen in p2 with v = +1.
.param run = {mode < 0.5 ? 1 : 0}
vp2 p2_src 0 pulse({vdd} {(1-run)*vdd} 145n 1n 1n {tclk-147n} {tclk})
vp2b p2_b_src 0 pulse(0 {run*vdd} 145n 1n 1n {tclk-147n} {tclk})
vp2d p2d_src 0 pulse({vdd} {(1-run)*vdd} 149n 1n 1n {tclk-151n} {tclk})
vp2db p2d_b_src 0 pulse(0 {run*vdd} 149n 1n 1n {tclk-151n} {tclk})
vp1 p1_src 0 pulse(0 {run*vdd} 155n 1n 1n 145n {tclk})
vp1b p1_b_src 0 pulse({vdd} {(1-run)*vdd} 155n 1n 1n 145n {tclk})
vp1d p1d_src 0 pulse(0 {run*vdd} 155n 1n 1n 149n {tclk})
vp1db p1d_b_src 0 pulse({vdd} {(1-run)*vdd} 155n 1n 1n 149n {tclk})
vdacp dac_p_src 0 pulse({vdd} {(1-run)*vdd} 149n 1n 1n {2*tclk-151n} {2*tclk})
vdacn dac_n_src 0 pulse(0 {run*vdd} {tclk-1n} 1n 1n 149n {2*tclk})
vcal cal_src 0 pwl(0 {run*vdd} {2*tclk-6n} {run*vdd} {2*tclk-5n} 0)
vcalb cal_b_src 0 pwl(0 {(1-run)*vdd} {2*tclk-6n} {(1-run)*vdd} {2*tclk-5n} {vdd})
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

* Copy a: int2 as in circuits/int2.sp, opened at ota2's output ports, for the differential
* loop. The comparator is stood in for by its input capacitance.
xsc2_a y1p y1n xp_a xn_a outp_a outn_a vref vocm p1 p1d p1d_b p2 p2d p2d_b dac_p dac_n cal cal_b vdd 0 sc2
xota_a xp_a xn_a oxp_a oxn_a vocm vbn p1 p1_b p2 p2_b vdd 0 ota2
xwxp_a xp_a 0 cparasitic c=2f
xwxn_a xn_a 0 cparasitic c=2f
xwoutp_a outp_a 0 cparasitic c=2f
xwoutn_a outn_a 0 cparasitic c=2f
vprbp_a outp_a oxp_a dc 0 ac 0
vprbn_a outn_a oxn_a dc 0 ac 0
iprbp_a 0 oxp_a dc 0 ac 0
iprbn_a 0 oxn_a dc 0 ac 0
cinp_a outp_a 0 20f
cinn_a outn_a 0 20f

* Copy b: the same with ota2's core and CMFB as two instances, opened between them, for the
* common-mode loop.
xsc2_b y1p y1n xp_b xn_b outp_b outn_b vref vocm p1 p1d p1d_b p2 p2d p2d_b dac_p dac_n cal cal_b vdd 0 sc2
xcore_b xp_b xn_b oxp_b oxn_b ctl_b vbn vdd 0 ota2_core
xcmfb_b outp_b outn_b ctl_b vocm vbn p1 p1_b p2 p2_b vdd 0 ota2_cmfb
xwxp_b xp_b 0 cparasitic c=2f
xwxn_b xn_b 0 cparasitic c=2f
xwoutp_b outp_b 0 cparasitic c=2f
xwoutn_b outn_b 0 cparasitic c=2f
vprbp_b outp_b oxp_b dc 0 ac 0
vprbn_b outn_b oxn_b dc 0 ac 0
iprbp_b 0 oxp_b dc 0 ac 0
iprbn_b 0 oxn_b dc 0 ac 0
cinp_b outp_b 0 20f
cinn_b outn_b 0 20f

* Fixtures for the nodes that only capacitors reach. Gate leakage (about 100 pA on ctl at
* 27 C) would need volts across a 1 TOhm tie and leaves the operating point numerically
* undefined, so each tie is 1 mOhm for the operating point and 1 TOhm (ac=) in the ac and
* noise analyses. mode 0, clocked run: 1 TOhm, and held through 10 kOhm at t = 0 only (a CMFB
* node by the rule that its SC network settles to). mode 1, frozen: the level of the clocked
* run; a CMFB node is servoed to the output common mode of the clocked run instead.
bhxa0 xp_a 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xp_a) - (v(vref)))
bfxa0 fxa0 0 v = {level_xa}
rfxa0 xp_a fxa0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhxa1 xn_a 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xn_a) - (v(vref)))
bfxa1 fxa1 0 v = {level_xa}
rfxa1 xn_a fxa1 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhca0 xota_a.ctl 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xota_a.ctl) - (v(vbp) + 0.5 * (v(outp_a) + v(outn_a)) - v(vocm)))
bfca0 fca0 0 v = {mode} > 0.5 ? {level_ca} + 0.5 * (v(outp_a) + v(outn_a)) - {level_oca} : {level_ca}
rfca0 xota_a.ctl fca0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhsa0 xsc2_a.bsp 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xsc2_a.bsp) - (v(vocm)))
bfsa0 fsa0 0 v = {level_sa}
rfsa0 xsc2_a.bsp fsa0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhsa1 xsc2_a.bsn 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xsc2_a.bsn) - (v(vocm)))
bfsa1 fsa1 0 v = {level_sa}
rfsa1 xsc2_a.bsn fsa1 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhxb0 xp_b 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xp_b) - (v(vref)))
bfxb0 fxb0 0 v = {level_xb}
rfxb0 xp_b fxb0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhxb1 xn_b 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xn_b) - (v(vref)))
bfxb1 fxb1 0 v = {level_xb}
rfxb1 xn_b fxb1 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhcb0 ctl_b 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(ctl_b) - (v(vbp) + 0.5 * (v(outp_b) + v(outn_b)) - v(vocm)))
bfcb0 fcb0 0 v = {mode} > 0.5 ? {level_cb} + 0.5 * (v(outp_b) + v(outn_b)) - {level_ocb} : {level_cb}
rfcb0 ctl_b fcb0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhsb0 xsc2_b.bsp 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xsc2_b.bsp) - (v(vocm)))
bfsb0 fsb0 0 v = {level_sb}
rfsb0 xsc2_b.bsp fsb0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhsb1 xsc2_b.bsn 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xsc2_b.bsn) - (v(vocm)))
bfsb1 fsb1 0 v = {level_sb}
rfsb1 xsc2_b.bsn fsb1 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0

.options method = gear reltol = 1e-4
.control
save v(vocm) v(vbp) v(vref)
save v(outp_a) v(outn_a) v(oxp_a) v(oxn_a) v(xp_a) v(xn_a) i(vprbp_a) i(vprbn_a)
save v(outp_b) v(outn_b) v(oxp_b) v(oxn_b) v(xp_b) v(xn_b) i(vprbp_b) i(vprbn_b)
save v(xota_a.ctl) v(xsc2_a.bsp) v(xsc2_a.bsn) v(ctl_b) v(xsc2_b.bsp) v(xsc2_b.bsn)

* clocked run, levels read at the end of p2 in the last two cycles (v = +1, then -1)
tran 1n 3u
let node_xa = (v(xp_a) + v(xn_a)) / 2
meas tran xa_8 find node_xa at = 2.644u
meas tran xa_9 find node_xa at = 2.9565u
let level_xa = (xa_8 + xa_9) / 2
let node_ca = (v(xota_a.ctl)) / 1
meas tran ca_8 find node_ca at = 2.644u
meas tran ca_9 find node_ca at = 2.9565u
let level_ca = (ca_8 + ca_9) / 2
let out_ca = 0.5 * (v(outp_a) + v(outn_a))
meas tran oca_8 find out_ca at = 2.644u
meas tran oca_9 find out_ca at = 2.9565u
let level_oca = (oca_8 + oca_9) / 2
let node_sa = (v(xsc2_a.bsp) + v(xsc2_a.bsn)) / 2
meas tran sa_8 find node_sa at = 2.644u
meas tran sa_9 find node_sa at = 2.9565u
let level_sa = (sa_8 + sa_9) / 2
let node_xb = (v(xp_b) + v(xn_b)) / 2
meas tran xb_8 find node_xb at = 2.644u
meas tran xb_9 find node_xb at = 2.9565u
let level_xb = (xb_8 + xb_9) / 2
let node_cb = (v(ctl_b)) / 1
meas tran cb_8 find node_cb at = 2.644u
meas tran cb_9 find node_cb at = 2.9565u
let level_cb = (cb_8 + cb_9) / 2
let out_cb = 0.5 * (v(outp_b) + v(outn_b))
meas tran ocb_8 find out_cb at = 2.644u
meas tran ocb_9 find out_cb at = 2.9565u
let level_ocb = (ocb_8 + ocb_9) / 2
let node_sb = (v(xsc2_b.bsp) + v(xsc2_b.bsn)) / 2
meas tran sb_8 find node_sb at = 2.644u
meas tran sb_9 find node_sb at = 2.9565u
let level_sb = (sb_8 + sb_9) / 2
let tran_cm_err_mv = 1000 * abs(level_oca - 0.70)
echo "tran_cm_err_mv = $&tran_cm_err_mv"
echo "level_x = $&level_xa"
echo "level_c = $&level_ca"
echo "level_s = $&level_sa"
set ctl_tran = $&level_ca

* frozen in p2
alterparam mode = 1
alterparam level_xa = $&level_xa
alterparam level_ca = $&level_ca
alterparam level_oca = $&level_oca
alterparam level_sa = $&level_sa
alterparam level_xb = $&level_xb
alterparam level_cb = $&level_cb
alterparam level_ocb = $&level_ocb
alterparam level_sb = $&level_sb
reset
op
let cm_err_a = abs(0.5 * (v(outp_a) + v(outn_a)) - v(vocm))
let cm_err_b = abs(0.5 * (v(outp_b) + v(outn_b)) - v(vocm))
let cm_err_mv = 1000 * max(cm_err_a, cm_err_b)
echo "cm_err_mv = $&cm_err_mv"
let ctl_shift_mv = 1000 * (v(xota_a.ctl) - $ctl_tran)
echo "ctl_shift_mv = $&ctl_shift_mv"

* differential loop, copy a: voltage injection, then current injection
alter @vprbp_a[acmag] = 1
alter @vprbn_a[acmag] = 1
alter @vprbn_a[acphase] = 180
ac dec 20 10 10g
let a_ota = (v(oxp_a) - v(oxn_a)) / (v(xp_a) - v(xn_a))
let a_db = db(a_ota)
meas ac dc_gain_db find a_db at = 1k
echo "dc_gain_db = $&dc_gain_db"
let tv = -(v(oxp_a) - v(oxn_a)) / (v(outp_a) - v(outn_a))

alter @vprbp_a[acmag] = 0
alter @vprbn_a[acmag] = 0
alter @iprbp_a[acmag] = 1
alter @iprbn_a[acmag] = 1
alter @iprbn_a[acphase] = 180
ac dec 20 10 10g
let iyp = -i(vprbp_a)
let iyn = -i(vprbn_a)
let ti = (2 - (iyp - iyn)) / (iyp - iyn)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_ph = 180 / pi * cph(t)
meas ac ugf_hz when t_db = 0 cross = last
meas ac ph_ugf find t_ph at = ugf_hz
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz / 1e6
meas ac loop_db find t_db at = 1k
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_db = $&loop_db"

* common-mode loop, copy b
alter @iprbp_a[acmag] = 0
alter @iprbn_a[acmag] = 0
alter @vprbp_b[acmag] = 1
alter @vprbn_b[acmag] = 1
ac dec 20 10 10g
let tv = -(v(oxp_b) + v(oxn_b)) / (v(outp_b) + v(outn_b))

alter @vprbp_b[acmag] = 0
alter @vprbn_b[acmag] = 0
alter @iprbp_b[acmag] = 1
alter @iprbn_b[acmag] = 1
ac dec 20 10 10g
let iyp = -i(vprbp_b)
let iyn = -i(vprbn_b)
let ti = (2 - (iyp + iyn)) / (iyp + iyn)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let t_db = db(t)
let t_ph = 180 / pi * cph(t)
meas ac cm_ugf_hz when t_db = 0 cross = last
meas ac cm_ph_ugf find t_ph at = cm_ugf_hz
let cm_pm_deg = 180 + cm_ph_ugf
let cm_ugf_mhz = cm_ugf_hz / 1e6
meas ac cm_loop_db find t_db at = 1k
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_loop_db = $&cm_loop_db"
.endc
.end
