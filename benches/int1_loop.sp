* int1_loop: first integrator frozen in p2, loop opened at the OTA outputs

.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/sc2.sp
.include $ROOT/circuits/ota2.sp

.param tclk = 312.5n
.param mode = 0
.param level_x = 0.5
.param level_c = 0.7 level_oc = 0.70
.param level_y = 0.5
.param level_d = 0.7 level_od = 0.70
.param level_s = 0.5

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

* input at its common mode
vinp vinp_src 0 0.25
rinp vinp_src vinp 1k
vinn vinn_src 0 0.25
rinn vinn_src vinn 1k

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

* int1 whole, opened between ota1's outputs (amp_outp, amp_outn) and Ci1's output plates with
* the CMFB sense (outp, outn), which the modulator joins. The probes there open the differential
* loop when driven in antiphase and the common-mode loop when driven in phase. int1 drives an
* int2, whose comparator is stood in for by its input capacitance.
xint1 vinp vinn outp outn oxp oxn xp xn tp tn bp bn ctl vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd 0 int1
vprbp outp oxp dc 0 ac 0
vprbn outn oxn dc 0 ac 0
iprbp 0 oxp dc 0 ac 0
iprbn 0 oxn dc 0 ac 0
xint2 outp outn y2p y2n y2p y2n x2p x2n bs2p bs2n ctl2 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd 0 int2
cy2p y2p 0 20f
cy2n y2n 0 20f

* Fixtures for the nodes that only capacitors reach. Gate leakage (about 100 pA on ctl at
* 27 C) would need volts across a 1 TOhm tie and leaves the operating point numerically
* undefined, so each tie is 1 mOhm for the operating point and 1 TOhm (ac=) in the ac and
* noise analyses. mode 0, clocked run: 1 TOhm, and held through 10 kOhm at t = 0 only (a CMFB
* node by the rule that its SC network settles to). mode 1, frozen: the level of the clocked
* run; a CMFB node is servoed to the output common mode of the clocked run instead.
bhx0 xp 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xp) - (v(vref)))
bfx0 fx0 0 v = {level_x}
rfx0 xp fx0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhx1 xn 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(xn) - (v(vref)))
bfx1 fx1 0 v = {level_x}
rfx1 xn fx1 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhc0 ctl 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(ctl) - (v(vbp) + 0.5 * (v(outp) + v(outn)) - v(vocm)))
bfc0 fc0 0 v = {mode} > 0.5 ? {level_c} + 0.5 * (v(outp) + v(outn)) - {level_oc} : {level_c}
rfc0 ctl fc0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhy0 x2p 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(x2p) - (v(vref)))
bfy0 fy0 0 v = {level_y}
rfy0 x2p fy0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhy1 x2n 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(x2n) - (v(vref)))
bfy1 fy1 0 v = {level_y}
rfy1 x2n fy1 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhd0 ctl2 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(ctl2) - (v(vbp) + 0.5 * (v(y2p) + v(y2n)) - v(vocm)))
bfd0 fd0 0 v = {mode} > 0.5 ? {level_d} + 0.5 * (v(y2p) + v(y2n)) - {level_od} : {level_d}
rfd0 ctl2 fd0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhs0 bs2p 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(bs2p) - (v(vocm)))
bfs0 fs0 0 v = {level_s}
rfs0 bs2p fs0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhs1 bs2n 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(bs2n) - (v(vocm)))
bfs1 fs1 0 v = {level_s}
rfs1 bs2n fs1 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0

.options method = gear reltol = 1e-4
.control
save v(vocm) v(vbp) v(vref)
save v(outp) v(outn) v(oxp) v(oxn) v(xp) v(xn) v(ctl) i(vprbp) i(vprbn)
save v(x2p) v(x2n) v(ctl2) v(bs2p) v(bs2n) v(y2p) v(y2n)

* clocked run, levels read at the end of p2 in the last two cycles (v = +1, then -1)
tran 1n 3u
let node_x = (v(xp) + v(xn)) / 2
meas tran x_8 find node_x at = 2.644u
meas tran x_9 find node_x at = 2.9565u
let level_x = (x_8 + x_9) / 2
let node_c = (v(ctl)) / 1
meas tran c_8 find node_c at = 2.644u
meas tran c_9 find node_c at = 2.9565u
let level_c = (c_8 + c_9) / 2
let out_c = 0.5 * (v(outp) + v(outn))
meas tran oc_8 find out_c at = 2.644u
meas tran oc_9 find out_c at = 2.9565u
let level_oc = (oc_8 + oc_9) / 2
let node_y = (v(x2p) + v(x2n)) / 2
meas tran y_8 find node_y at = 2.644u
meas tran y_9 find node_y at = 2.9565u
let level_y = (y_8 + y_9) / 2
let node_d = (v(ctl2)) / 1
meas tran d_8 find node_d at = 2.644u
meas tran d_9 find node_d at = 2.9565u
let level_d = (d_8 + d_9) / 2
let out_d = 0.5 * (v(y2p) + v(y2n))
meas tran od_8 find out_d at = 2.644u
meas tran od_9 find out_d at = 2.9565u
let level_od = (od_8 + od_9) / 2
let node_s = (v(bs2p) + v(bs2n)) / 2
meas tran s_8 find node_s at = 2.644u
meas tran s_9 find node_s at = 2.9565u
let level_s = (s_8 + s_9) / 2
let tran_cm_err_mv = 1000 * abs(level_oc - 0.70)
echo "tran_cm_err_mv = $&tran_cm_err_mv"
echo "level_x = $&level_x"
echo "level_c = $&level_c"
echo "level_y = $&level_y"
echo "level_d = $&level_d"
echo "level_s = $&level_s"
set ctl_tran = $&level_c

* frozen in p2
alterparam mode = 1
alterparam level_x = $&level_x
alterparam level_c = $&level_c
alterparam level_oc = $&level_oc
alterparam level_y = $&level_y
alterparam level_d = $&level_d
alterparam level_od = $&level_od
alterparam level_s = $&level_s
reset
op
let cm_err_mv = 1000 * abs(0.5 * (v(outp) + v(outn)) - v(vocm))
echo "cm_err_mv = $&cm_err_mv"
let ctl_shift_mv = 1000 * (v(ctl) - $ctl_tran)
echo "ctl_shift_mv = $&ctl_shift_mv"

* differential loop: voltage injection, then current injection
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 180
ac dec 20 10 10g
let a_ota = (v(oxp) - v(oxn)) / (v(xp) - v(xn))
let a_db = db(a_ota)
meas ac dc_gain_db find a_db at = 1k
echo "dc_gain_db = $&dc_gain_db"
let tv = -(v(oxp) - v(oxn)) / (v(outp) - v(outn))

alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
alter @iprbn[acphase] = 180
ac dec 20 10 10g
let iyp = -i(vprbp)
let iyn = -i(vprbn)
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

* common-mode loop: the same probes in phase
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @iprbn[acphase] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 0
ac dec 20 10 10g
let tv = -(v(oxp) + v(oxn)) / (v(outp) + v(outn))

alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac dec 20 10 10g
let iyp = -i(vprbp)
let iyn = -i(vprbn)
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
