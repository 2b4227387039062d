* Self-referenced bias with 5-bit triode degeneration and sense string
.subckt bias code4 code3 code2 code1 code0 vbn vbp vocm vsense vdd vss

* reference branch
xp3 vbn vbp vdd vdd sg13_lv_pmos w=8u l=4u $ W/L of the 4u/2u unit, twice the area against xp6
xm1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u $ the 2u/2u unit that every NMOS load copies

* degenerated branch
xp4 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=2u $ a fifth of the unit, about Iu/4
xm2 vbp vbn deg vss sg13_lv_nmos w=32u l=2u $ 16x xm1 at Iu/4, about 0.22 V across the triodes

* on-level for the triode gates
* The diode is built from the triode unit and stands on deg, so its overdrive follows
* the triodes over process and temperature, and vdd drops out of the triode drive.
xp5 von vbp vdd vdd sg13_lv_pmos w=0.75u l=2u $ about Iu/4, sets the diode overdrive
xdiode von von deg vss sg13_lv_nmos w=7.2u l=15u ng=48 $ 48 triode units as fingers, overdrive near 0.15 V

* fixed degeneration
xfixed deg von vss vss sg13_lv_nmos w=0.9u l=15u ng=6 $ 6 triode units as fingers, code range about -27 % to +33 %

* switched legs
* Leg k is 2^(4-k) units in series. The triode gates stay at von and the leg is
* switched at its foot, so a code change moves no charge on von.
xt4_00 deg von s4 vss sg13_lv_nmos w=0.15u l=15u
xs4 s4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ under 1 kOhm, far below a leg
xt3_00 deg von l3_1 vss sg13_lv_nmos w=0.15u l=15u
xt3_01 l3_1 von s3 vss sg13_lv_nmos w=0.15u l=15u
xs3 s3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt2_00 deg von l2_1 vss sg13_lv_nmos w=0.15u l=15u
xt2_01 l2_1 von l2_2 vss sg13_lv_nmos w=0.15u l=15u
xt2_02 l2_2 von l2_3 vss sg13_lv_nmos w=0.15u l=15u
xt2_03 l2_3 von s2 vss sg13_lv_nmos w=0.15u l=15u
xs2 s2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt1_00 deg von l1_1 vss sg13_lv_nmos w=0.15u l=15u
xt1_01 l1_1 von l1_2 vss sg13_lv_nmos w=0.15u l=15u
xt1_02 l1_2 von l1_3 vss sg13_lv_nmos w=0.15u l=15u
xt1_03 l1_3 von l1_4 vss sg13_lv_nmos w=0.15u l=15u
xt1_04 l1_4 von l1_5 vss sg13_lv_nmos w=0.15u l=15u
xt1_05 l1_5 von l1_6 vss sg13_lv_nmos w=0.15u l=15u
xt1_06 l1_6 von l1_7 vss sg13_lv_nmos w=0.15u l=15u
xt1_07 l1_7 von s1 vss sg13_lv_nmos w=0.15u l=15u
xs1 s1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt0_00 deg von l0_1 vss sg13_lv_nmos w=0.15u l=15u
xt0_01 l0_1 von l0_2 vss sg13_lv_nmos w=0.15u l=15u
xt0_02 l0_2 von l0_3 vss sg13_lv_nmos w=0.15u l=15u
xt0_03 l0_3 von l0_4 vss sg13_lv_nmos w=0.15u l=15u
xt0_04 l0_4 von l0_5 vss sg13_lv_nmos w=0.15u l=15u
xt0_05 l0_5 von l0_6 vss sg13_lv_nmos w=0.15u l=15u
xt0_06 l0_6 von l0_7 vss sg13_lv_nmos w=0.15u l=15u
xt0_07 l0_7 von l0_8 vss sg13_lv_nmos w=0.15u l=15u
xt0_08 l0_8 von l0_9 vss sg13_lv_nmos w=0.15u l=15u
xt0_09 l0_9 von l0_10 vss sg13_lv_nmos w=0.15u l=15u
xt0_10 l0_10 von l0_11 vss sg13_lv_nmos w=0.15u l=15u
xt0_11 l0_11 von l0_12 vss sg13_lv_nmos w=0.15u l=15u
xt0_12 l0_12 von l0_13 vss sg13_lv_nmos w=0.15u l=15u
xt0_13 l0_13 von l0_14 vss sg13_lv_nmos w=0.15u l=15u
xt0_14 l0_14 von l0_15 vss sg13_lv_nmos w=0.15u l=15u
xt0_15 l0_15 von s0 vss sg13_lv_nmos w=0.15u l=15u
xs0 s0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* start-up
* kick is high while the string is dark and falls once vocm passes about 0.35 V,
* below the lowest running level, so the injector is off at every code.
xpu kick vocm vdd vdd sg13_lv_pmos w=0.15u l=60u $ long and narrow, a few nA when running
xdn kick vocm vss vss sg13_lv_nmos w=1u l=1u $ wins against xpu above 0.35 V
xinj vbp kick vbn vss sg13_lv_nmos w=1u l=0.5u $ pulls vbp down and feeds xm1

* sense string
xp6 vocm vbp vdd vdd sg13_lv_pmos w=8u l=4u $ same device as xp3
xr0 r1 vss vss rppd w=0.5u l=48.96u $ 25k segments, 250k for Rsense
xr1 r2 r1 vss rppd w=0.5u l=48.96u
xr2 r3 r2 vss rppd w=0.5u l=48.96u
xr3 r4 r3 vss rppd w=0.5u l=48.96u
xr4 r5 r4 vss rppd w=0.5u l=48.96u
xr5 r6 r5 vss rppd w=0.5u l=48.96u
xr6 r7 r6 vss rppd w=0.5u l=48.96u
xr7 r8 r7 vss rppd w=0.5u l=48.96u
xr8 r9 r8 vss rppd w=0.5u l=48.96u
xr9 vsense r9 vss rppd w=0.5u l=44.03u
xr10 top vsense vss rppd w=0.5u l=4.65u $ puts vsense half a code step below top
xr11 r11 top vss rppd w=0.5u l=48.96u $ 100k above Rsense, vocm at 0.70 V
xr12 r12 r11 vss rppd w=0.5u l=48.96u
xr13 r13 r12 vss rppd w=0.5u l=48.96u
xr14 vocm r13 vss rppd w=0.5u l=48.96u
xcv vocm vss cap_cmim w=25.8u l=25.8u $ 1 pF, 350k x 1p = 0.35 us

* wire loads
xw_deg deg vss cparasitic c=2f
xw_von von vss cparasitic c=2f
xw_kick kick vss cparasitic c=2f
xw_top top vss cparasitic c=2f
xw_vsense vsense vss cparasitic c=2f
xw_vocm vocm vss cparasitic c=2f
xw_vbn vbn vss cparasitic c=2f
xw_vbp vbp vss cparasitic c=2f
xw_s0 s0 vss cparasitic c=2f
xw_s1 s1 vss cparasitic c=2f
xw_s2 s2 vss cparasitic c=2f
xw_s3 s3 vss cparasitic c=2f
xw_s4 s4 vss cparasitic c=2f
.ends bias
