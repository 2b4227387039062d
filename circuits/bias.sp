* Self-referenced bias with 5-bit triode degeneration and sense string
.subckt bias code4 code3 code2 code1 code0 vbn vbp vocm vsense vdd vss

* reference branch
xp3 vbn vbp vdd vdd sg13_lv_pmos w=8u l=4u $ W/L of the 4u/2u unit, twice the area against xp6
xm1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u $ the 2u/2u unit that every NMOS load copies

* degenerated branch
* Scaled by whole fingers, because the kit's current density changes with finger width.
xp4 vbp vbp vdd vdd sg13_lv_pmos w=1.6u l=2u ng=2 $ two 0.8u fingers, about 1 uA
xm2 vbp vbn deg vss sg13_lv_nmos w=64u l=2u ng=2 $ two 32u fingers, 16x xm1 each, about 0.22 V across the triodes

* on-level for the triode gates
* The diode is built from units as narrow as the triodes and stands on deg, so its overdrive
* follows the triodes' threshold over process and temperature.
xp5 von vbp vdd vdd sg13_lv_pmos w=1.5u l=2u ng=2 $ two 0.75u fingers, about 0.9 uA
xdiode von von deg vss sg13_lv_nmos w=7.2u l=7.5u ng=48 $ 48 fingers of 0.15u by 7.5u, overdrive near 0.15 V

* fixed degeneration
* Twelve strings of two devices, 16.365u a string, 11/3 of leg 4's conductance, so the codes span
* about -38 % to +50 % around code 16 at typical. Their tap sits near the mean of a switched
* leg's channel voltage, and the legs that are off are parked on it.
xfixa deg von park vss sg13_lv_nmos w=1.8u l=7.365u ng=12 $ shorter upper half (0.45) puts park near 0.36 of deg
xfixb park von vss vss sg13_lv_nmos w=1.8u l=9u ng=12

* switched legs
xleg4 deg von park code4 vdd vss bias_leg4
xleg3 deg von park code3 vdd vss bias_leg3
xleg2 deg von park code2 vdd vss bias_leg2
xleg1 deg von park code1 vdd vss bias_leg1
xleg0 deg von park code0 vdd vss bias_leg0

* start-up
* lit rises once the mirror carries a small part of its running current, and kick, its
* inverse, drives the injector until then. xpd's sink grows in the cold and with vdd on its
* gate, so xdp is large enough that the injector stays off at the lowest code at every crossing
* (an eighth of xp6 held the low codes up at 0.75 of code 16's current at -20 C and 1.32 V).
* The detector reads a copy of the mirror and not vocm, because the CMFB refresh capacitors
* pump vocm up from the cold OTA outputs and held the injector off for 4 us in the whole
* modulator.
xdp lit vbp vdd vdd sg13_lv_pmos w=4u l=4u $ half of xp6, about 1 uA against xpd
xpd lit vdd vss vss sg13_lv_nmos w=0.15u l=100u $ some 50 nA, the threshold of the detector
xpu kick lit vdd vdd sg13_lv_pmos w=0.5u l=1u
xdn kick lit vss vss sg13_lv_nmos w=1u l=1u
xinj vbp kick vbn vss sg13_lv_nmos w=1u l=0.5u $ pulls vbp down and feeds xm1

* sense string
* Rsense carries the sense current alone. vocm comes from a branch of its own, because the
* CMFB refresh capacitors draw on vocm for several cycles after every trial code, and on the
* sense string that charge was missing from Rsense when the bit was decided.
xp6 top vbp vdd vdd sg13_lv_pmos w=8u l=4u $ same device as xp3
xr0 r1 vss vss rppd w=0.5u l=48.96u $ 25k segments, 250k for Rsense
xr1 r2 r1 vss rppd w=0.5u l=48.96u
xr2 r3 r2 vss rppd w=0.5u l=48.96u
xr3 r4 r3 vss rppd w=0.5u l=48.96u
xr4 r5 r4 vss rppd w=0.5u l=48.96u
xr5 r6 r5 vss rppd w=0.5u l=48.96u
xr6 r7 r6 vss rppd w=0.5u l=48.96u
xr7 r8 r7 vss rppd w=0.5u l=48.96u
xr8 r9 r8 vss rppd w=0.5u l=48.96u
xr9 vsense r9 vss rppd w=0.5u l=41.58u
xr10 top vsense vss rppd w=0.5u l=7.1u $ puts vsense 1.45 % below top, half of a typical code step

* vocm
* A quarter of the sense current through four times 1.4 Rsense, so vocm = 1.4 vref after trim.
xp7 vocm vbp vdd vdd sg13_lv_pmos w=8u l=16u $ a quarter of xp6, by length, because a narrower finger carries more
xv0 v1 vss vss rppd w=0.5u l=196.65u $ 100k segments, 1.4M in all
xv1 v2 v1 vss rppd w=0.5u l=196.65u
xv2 v3 v2 vss rppd w=0.5u l=196.65u
xv3 v4 v3 vss rppd w=0.5u l=196.65u
xv4 v5 v4 vss rppd w=0.5u l=196.65u
xv5 v6 v5 vss rppd w=0.5u l=196.65u
xv6 v7 v6 vss rppd w=0.5u l=196.65u
xv7 v8 v7 vss rppd w=0.5u l=196.65u
xv8 v9 v8 vss rppd w=0.5u l=196.65u
xv9 v10 v9 vss rppd w=0.5u l=196.65u
xv10 v11 v10 vss rppd w=0.5u l=196.65u
xv11 v12 v11 vss rppd w=0.5u l=196.65u
xv12 v13 v12 vss rppd w=0.5u l=196.65u
xv13 vocm v13 vss rppd w=0.5u l=196.65u
xcv vocm vss cap_cmim w=25.8u l=25.8u $ 1 pF, 1.4M x 1p = 1.4 us

.ends bias

* Switched legs
* Every unit is 0.15u by 5u, about a third of a fixed string's length, so leg 4's sixteen units
* give 3/11 of the fixed conductance, and leg 0, the longest string, reaches 99 % of its current
* in well under 0.5 us. A leg that is on runs from deg to vss. A leg that is off has both ends on park,
* its channel stays on and holds every inner node, and it starts its next turn-on close to the
* channel voltage that it will settle to. The park switches are weak, so the overlap through the
* inverter's delay moves almost no charge between deg and park.

* leg 4: four strings of four units, one unit's conductance, averaged over 16 units for matching
.subckt bias_leg4 deg von park code vdd vss
xinv parked code vdd vss sg13g2_inv_1
xtop deg code top vss sg13_lv_nmos w=1u l=0.13u $ a few kOhm, under 0.5 % of this leg
xfoot foot code vss vss sg13_lv_nmos w=1u l=0.13u
xpt top parked park vss sg13_lv_nmos w=0.15u l=0.13u
xpf foot parked park vss sg13_lv_nmos w=0.15u l=0.13u
xt0_0 top von a1 vss sg13_lv_nmos w=0.15u l=5u
xt0_1 a1 von a2 vss sg13_lv_nmos w=0.15u l=5u
xt0_2 a2 von a3 vss sg13_lv_nmos w=0.15u l=5u
xt0_3 a3 von foot vss sg13_lv_nmos w=0.15u l=5u
xt1_0 top von b1 vss sg13_lv_nmos w=0.15u l=5u
xt1_1 b1 von b2 vss sg13_lv_nmos w=0.15u l=5u
xt1_2 b2 von b3 vss sg13_lv_nmos w=0.15u l=5u
xt1_3 b3 von foot vss sg13_lv_nmos w=0.15u l=5u
xt2_0 top von c1 vss sg13_lv_nmos w=0.15u l=5u
xt2_1 c1 von c2 vss sg13_lv_nmos w=0.15u l=5u
xt2_2 c2 von c3 vss sg13_lv_nmos w=0.15u l=5u
xt2_3 c3 von foot vss sg13_lv_nmos w=0.15u l=5u
xt3_0 top von d1 vss sg13_lv_nmos w=0.15u l=5u
xt3_1 d1 von d2 vss sg13_lv_nmos w=0.15u l=5u
xt3_2 d2 von d3 vss sg13_lv_nmos w=0.15u l=5u
xt3_3 d3 von foot vss sg13_lv_nmos w=0.15u l=5u
.ends bias_leg4

* leg 3: two strings of four units
.subckt bias_leg3 deg von park code vdd vss
xinv parked code vdd vss sg13g2_inv_1
xtop deg code top vss sg13_lv_nmos w=1u l=0.13u
xfoot foot code vss vss sg13_lv_nmos w=1u l=0.13u
xpt top parked park vss sg13_lv_nmos w=0.15u l=0.13u
xpf foot parked park vss sg13_lv_nmos w=0.15u l=0.13u
xt0_0 top von a1 vss sg13_lv_nmos w=0.15u l=5u
xt0_1 a1 von a2 vss sg13_lv_nmos w=0.15u l=5u
xt0_2 a2 von a3 vss sg13_lv_nmos w=0.15u l=5u
xt0_3 a3 von foot vss sg13_lv_nmos w=0.15u l=5u
xt1_0 top von b1 vss sg13_lv_nmos w=0.15u l=5u
xt1_1 b1 von b2 vss sg13_lv_nmos w=0.15u l=5u
xt1_2 b2 von b3 vss sg13_lv_nmos w=0.15u l=5u
xt1_3 b3 von foot vss sg13_lv_nmos w=0.15u l=5u
.ends bias_leg3

* leg 2: four units in series
.subckt bias_leg2 deg von park code vdd vss
xinv parked code vdd vss sg13g2_inv_1
xtop deg code top vss sg13_lv_nmos w=1u l=0.13u
xfoot foot code vss vss sg13_lv_nmos w=1u l=0.13u
xpt top parked park vss sg13_lv_nmos w=0.15u l=0.13u
xpf foot parked park vss sg13_lv_nmos w=0.15u l=0.13u
xt0 top von a1 vss sg13_lv_nmos w=0.15u l=5u
xt1 a1 von a2 vss sg13_lv_nmos w=0.15u l=5u
xt2 a2 von a3 vss sg13_lv_nmos w=0.15u l=5u
xt3 a3 von foot vss sg13_lv_nmos w=0.15u l=5u
.ends bias_leg2

* leg 1: eight units in series
.subckt bias_leg1 deg von park code vdd vss
xinv parked code vdd vss sg13g2_inv_1
xtop deg code top vss sg13_lv_nmos w=1u l=0.13u
xfoot foot code vss vss sg13_lv_nmos w=1u l=0.13u
xpt top parked park vss sg13_lv_nmos w=0.15u l=0.13u
xpf foot parked park vss sg13_lv_nmos w=0.15u l=0.13u
xt0 top von a1 vss sg13_lv_nmos w=0.15u l=5u
xt1 a1 von a2 vss sg13_lv_nmos w=0.15u l=5u
xt2 a2 von a3 vss sg13_lv_nmos w=0.15u l=5u
xt3 a3 von a4 vss sg13_lv_nmos w=0.15u l=5u
xt4 a4 von a5 vss sg13_lv_nmos w=0.15u l=5u
xt5 a5 von a6 vss sg13_lv_nmos w=0.15u l=5u
xt6 a6 von a7 vss sg13_lv_nmos w=0.15u l=5u
xt7 a7 von foot vss sg13_lv_nmos w=0.15u l=5u
.ends bias_leg1

* leg 0: sixteen units in series, the slowest leg
.subckt bias_leg0 deg von park code vdd vss
xinv parked code vdd vss sg13g2_inv_1
xtop deg code top vss sg13_lv_nmos w=1u l=0.13u
xfoot foot code vss vss sg13_lv_nmos w=1u l=0.13u
xpt top parked park vss sg13_lv_nmos w=0.15u l=0.13u
xpf foot parked park vss sg13_lv_nmos w=0.15u l=0.13u
xt0 top von a1 vss sg13_lv_nmos w=0.15u l=5u
xt1 a1 von a2 vss sg13_lv_nmos w=0.15u l=5u
xt2 a2 von a3 vss sg13_lv_nmos w=0.15u l=5u
xt3 a3 von a4 vss sg13_lv_nmos w=0.15u l=5u
xt4 a4 von a5 vss sg13_lv_nmos w=0.15u l=5u
xt5 a5 von a6 vss sg13_lv_nmos w=0.15u l=5u
xt6 a6 von a7 vss sg13_lv_nmos w=0.15u l=5u
xt7 a7 von a8 vss sg13_lv_nmos w=0.15u l=5u
xt8 a8 von a9 vss sg13_lv_nmos w=0.15u l=5u
xt9 a9 von a10 vss sg13_lv_nmos w=0.15u l=5u
xt10 a10 von a11 vss sg13_lv_nmos w=0.15u l=5u
xt11 a11 von a12 vss sg13_lv_nmos w=0.15u l=5u
xt12 a12 von a13 vss sg13_lv_nmos w=0.15u l=5u
xt13 a13 von a14 vss sg13_lv_nmos w=0.15u l=5u
xt14 a14 von a15 vss sg13_lv_nmos w=0.15u l=5u
xt15 a15 von foot vss sg13_lv_nmos w=0.15u l=5u
.ends bias_leg0
