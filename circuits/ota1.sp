* ota1: first-integrator OTA, one NMOS pair on long PMOS loads with SC common-mode feedback
*
* The amplifier is the single-stage differential pair of "A 100KS/s 65dB DR Sigma-Delta ADC
* with 0.65V supply voltage", section III: the loads are long and wide and stay out of the
* frequency response, so only the input devices' non-quasi-static poles limit the phase margin.

.subckt ota1 inp inn outp outn sensep sensen ctl vocm vbn p1 p1_b p2 p2_b vdd vss
xcore inp inn outp outn ctl vbn vdd vss ota1_core
xcmfb sensep sensen ctl vocm vbn p1 p1_b p2 p2_b vdd vss ota1_cmfb
.ends ota1

* The CMFB senses its own pair of ports, which the integrator joins to the outputs on the far
* side of Ci1, so that a loop bench opening the output opens both loops at one place.
.subckt ota1_core inp inn outp outn ctl vbn vdd vss

* tail
xtail1 tail vbn vss vss sg13_lv_nmos w=2u l=2u   ; vbn unit, 2 uA
xtail2 tail vbn vss vss sg13_lv_nmos w=2u l=2u   ; vbn unit, 2 uA
xtail3 tail vbn vss vss sg13_lv_nmos w=2u l=2u   ; vbn unit, 2 uA
xtail4 tail vbn vss vss sg13_lv_nmos w=2u l=2u   ; vbn unit, 2 uA
xtail5 tail vbn vss vss sg13_lv_nmos w=2u l=2u   ; vbn unit, 2 uA

* input pair
* A lone sg13_lv NMOS gives only about 30 dB of gm/gds at these drain voltages, so each input
* device is a self-cascode: the narrow lower device sits at the edge of saturation and the
* wide upper one, in weak inversion, shields it. The composite gives 40 to 50 dB.
xin1lo mid1 inp tail vss sg13_lv_nmos w=4u l=1u     ; sets Vgs, lower node near 0.12 V
xin1hi outn inp mid1 vss sg13_lv_nmos w=32u l=0.5u  ; weak inversion, fT far above the loop
xin2lo mid2 inn tail vss sg13_lv_nmos w=4u l=1u     ; sets Vgs, lower node near 0.12 V
xin2hi outp inn mid2 vss sg13_lv_nmos w=32u l=0.5u  ; weak inversion, fT far above the loop

* loads
xload1 outn ctl vdd vdd sg13_lv_pmos w=20u l=4u  ; 5 uA, half the tail, long for ro
xload2 outp ctl vdd vdd sg13_lv_pmos w=20u l=4u  ; 5 uA, half the tail, long for ro
.ends ota1_core

* Each refresh capacitor is charged to vocm - ref in p1 and put across its sense capacitor
* in p2, so the outputs settle where the load gates sit at ref.
.subckt ota1_cmfb outp outn ctl vocm vbn p1 p1_b p2 p2_b vdd vss

* load-gate reference
* A local diode, not the bias's vbp. The refresh capacitors draw charge from their reference
* every cycle until the outputs settle, and on vbp that held the bias back for about 10 us
* after power-up and moved the trimmed current by 7 %.
xrefn ref vbn vss vss sg13_lv_nmos w=2u l=2u   ; vbn unit, 2 uA
xrefp ref ref vdd vdd sg13_lv_pmos w=8u l=4u  ; current density of the loads, so ctl at ref gives half the tail

* sense capacitors
xcsp ctl outp cap_cmim w=8.16u l=8.16u  ; 100 fF, about a fifth of the load gates
xcsn ctl outn cap_cmim w=8.16u l=8.16u  ; 100 fF

* refresh capacitors
xcrp rcp rop cap_cmim w=5.77u l=5.77u   ; 50 fF, half the sense capacitor
xcrn rcn ron cap_cmim w=5.77u l=5.77u   ; 50 fF

* p1: refresh caps to vocm and ref
xs1n rop p1 vocm vss sg13_lv_nmos w=1u l=0.13u
xs1p rop p1_b vocm vdd sg13_lv_pmos w=1u l=0.13u
xs2n ron p1 vocm vss sg13_lv_nmos w=1u l=0.13u
xs2p ron p1_b vocm vdd sg13_lv_pmos w=1u l=0.13u
xs3n rcp p1 ref vss sg13_lv_nmos w=1u l=0.13u
xs3p rcp p1_b ref vdd sg13_lv_pmos w=1u l=0.13u
xs4n rcn p1 ref vss sg13_lv_nmos w=1u l=0.13u
xs4p rcn p1_b ref vdd sg13_lv_pmos w=1u l=0.13u

* p2: refresh caps across the sense caps
xs5n rop p2 outp vss sg13_lv_nmos w=1u l=0.13u
xs5p rop p2_b outp vdd sg13_lv_pmos w=1u l=0.13u
xs6n ron p2 outn vss sg13_lv_nmos w=1u l=0.13u
xs6p ron p2_b outn vdd sg13_lv_pmos w=1u l=0.13u
xs7n rcp p2 ctl vss sg13_lv_nmos w=1u l=0.13u
xs7p rcp p2_b ctl vdd sg13_lv_pmos w=1u l=0.13u
xs8n rcn p2 ctl vss sg13_lv_nmos w=1u l=0.13u
xs8p rcn p2_b ctl vdd sg13_lv_pmos w=1u l=0.13u
.ends ota1_cmfb
