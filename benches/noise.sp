* noise: first integrator frozen in p2, noise across Cs1 and into the summing nodes

.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp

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
* from cycle to cycle. mode 1 and 2: frozen in p2 with v = +1 (mode 2 holds the summing nodes).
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

* Orientation source: in p2 with v = +1 only bp's DAC switch reaches int1's vref port, so a
* source in series with that port sits in series with Cs1's P bottom plate. It must show across
* Cs1 with a gain of -1.
vsig vref_dac vref dc 0 ac 1

xint1 vinp vinn outp outn outp outn x1p x1n t1p t1n b1p b1n ctl1 vref_dac vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd 0 int1
xint2 outp outn y2p y2n y2p y2n x2p x2n bs2p bs2n ctl2 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac_p dac_n cal cal_b vdd 0 int2
cy2p y2p 0 20f
cy2n y2n 0 20f

* differential voltage across Cs1, (tp - bp) - (tn - bn)
ecsp csp 0 t1p b1p 1
ecs cs csp b1n t1n 1

* Summing-node currents. In mode 2 each summing node is held through 1 kOhm and the outputs
* are tied to ac ground, so that ota1's own noise does not reach the summing nodes through Ci1
* and the pair's Cgd. A known current into x1p checks the sense.
.param rsense = 1k
bsense sense 0 v = {level_x}
rsxp x1p sense 1T ac={mode > 1.5 ? rsense : 1T} noisy=0
rsxn x1n sense 1T ac={mode > 1.5 ? rsense : 1T} noisy=0
bhold hold 0 v = {level_oc}
rhop outp hold 1T ac={mode > 1.5 ? 1m : 1T} noisy=0
rhon outn hold 1T ac={mode > 1.5 ? 1m : 1T} noisy=0
iinj 0 x1p dc 0 ac 0

* lone capacitors of the sampling sizes, for caps.txt
vcs1 ncs1 0 dc 0 ac 1
xcs1 ncs1 0 cap_cmim w=18.26u l=18.26u
vcs2 ncs2 0 dc 0 ac 1
xcs2a ncs2 0 cap_cmim w=9.13u l=9.13u
xcs2b ncs2 0 cap_cmim w=9.13u l=9.13u
vcd2 ncd2 0 dc 0 ac 1
xcd2 ncd2 0 cap_cmim w=9.13u l=9.13u

* Differential steps of the summing-node fixtures, 0 here. The model bench sweeps them to read
* each OTA's gain against its output swing.
vsweep1 sweep1 0 dc 0
vsweep2 sweep2 0 dc 0

* Fixtures as in int1_loop: 1 mOhm for the operating point and 1 TOhm (ac=) in the ac and
* noise analyses, noiseless, at the levels of a clocked run of the same circuit.
bhx0 x1p 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(x1p) - (v(vref)))
bfx0 fx0 0 v = {level_x} + 0.5 * v(sweep1)
rfx0 x1p fx0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhx1 x1n 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(x1n) - (v(vref)))
bfx1 fx1 0 v = {level_x} - 0.5 * v(sweep1)
rfx1 x1n fx1 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhc0 ctl1 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(ctl1) - (v(vbp) + 0.5 * (v(outp) + v(outn)) - v(vocm)))
bfc0 fc0 0 v = {mode} > 0.5 ? {level_c} + 0.5 * (v(outp) + v(outn)) - {level_oc} : {level_c}
rfc0 ctl1 fc0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhy0 x2p 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(x2p) - (v(vref)))
bfy0 fy0 0 v = {level_y} + 0.5 * v(sweep2)
rfy0 x2p fy0 {mode > 0.5 ? 1m : 1T} ac=1T noisy=0
bhy1 x2n 0 i = (time > 0 || {mode} > 0.5 ? 0 : 1e-4) * (v(x2n) - (v(vref)))
bfy1 fy1 0 v = {level_y} - 0.5 * v(sweep2)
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
save v(outp) v(outn) v(y2p) v(y2n) v(vocm) v(vbp) v(vref) i(vcs1) i(vcs2) i(vcd2) v(cs)
save v(x1p) v(x1n) v(ctl1) v(x2p) v(x2n) v(ctl2) v(bs2p) v(bs2n)

* clocked run, levels read at the end of p2 in the last two cycles (v = +1, then -1)
tran 1n 3u
let node_x = (v(x1p) + v(x1n)) / 2
meas tran x_8 find node_x at = 2.644u
meas tran x_9 find node_x at = 2.9565u
let level_x = (x_8 + x_9) / 2
let node_c = (v(ctl1)) / 1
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
echo "level_x = $&level_x"
echo "level_c = $&level_c"
echo "level_y = $&level_y"
echo "level_d = $&level_d"
echo "level_s = $&level_s"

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

* Noise across Cs1 and the orientation source on one grid. The switch noise across Cs1 falls
* off slowly above 100 MHz, so the record runs to 1 THz for its last decade to add under 5 %
* (on the extracted int1 at fast, 10 to 100 GHz still added 5.2 %).
ac dec 10 10 1t
set gain_plot = $curplot
let gain = real(v(cs))
meas ac sig_gain find gain at = 1k
echo "sig_gain = $&sig_gain"
noise v(cs) vsig dec 10 10 1t
setplot previous
let gain = {$gain_plot}.gain
set wr_singlescale
set wr_vecnames
wrdata cs1.txt onoise_spectrum gain

* summing nodes held
alterparam mode = 2
reset
op
alter @iinj[acmag] = 1
ac dec 10 10 100k
set sense_plot = $curplot
let sense = real(v(x1n) - v(x1p))
meas ac sense_ohm find sense at = 1k
echo "sense_ohm = $&sense_ohm"
alter @iinj[acmag] = 0
noise v(x1n, x1p) vsig dec 10 10 100k
setplot previous
let sense = {$sense_plot}.sense
wrdata sense.txt onoise_spectrum sense

* capacitances of the corner from the lone capacitors at 1 MHz
ac lin 1 1meg 1meg
let cs1 = mag(i(vcs1)) / (2 * pi * 1e6)
let cs2 = mag(i(vcs2)) / (2 * pi * 1e6)
let cd2 = mag(i(vcd2)) / (2 * pi * 1e6)
echo "cs1 cs2 cd2" > caps.txt
echo "$&cs1 $&cs2 $&cd2" >> caps.txt
.endc
.end
