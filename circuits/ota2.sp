* ota2: second-integrator OTA, ota1 scaled to a fifth of its current
*
* Same single-stage pair as ota1, after "A 100KS/s 65dB DR Sigma-Delta ADC with 0.65V supply
* voltage", section III, which also scales the later integrators' devices and current down.

.subckt ota2 inp inn outp outn sensep sensen ctl vocm vbn p1 p1_b p2 p2_b vdd vss
xcore inp inn outp outn ctl vbn vdd vss ota2_core
xcmfb sensep sensen ctl vocm vbn p1 p1_b p2 p2_b vdd vss ota2_cmfb
.ends ota2

* The CMFB senses its own pair of ports, which the integrator joins to the outputs on the far
* side of Ci2, so that a loop bench opening the output opens both loops at one place.
.subckt ota2_core inp inn outp outn ctl vbn vdd vss

* tail
xtail tail vbn vss vss sg13_lv_nmos w=2u l=2u   ; vbn unit, 2 uA

* input pair
* Self-cascode input devices as in ota1. The lower devices are twice as wide for their current
* as ota1's, which lowers Vgs and keeps the lone tail device nearer saturation at slow
* and cold (17 mV of output CM error there instead of 20 mV).
xin1lo mid1 inp tail vss sg13_lv_nmos w=2u l=1u     ; sets Vgs, lower node near 0.1 V
xin1hi outn inp mid1 vss sg13_lv_nmos w=8u l=0.5u   ; weak inversion, fT far above the loop
xin2lo mid2 inn tail vss sg13_lv_nmos w=2u l=1u     ; sets Vgs, lower node near 0.1 V
xin2hi outp inn mid2 vss sg13_lv_nmos w=8u l=0.5u   ; weak inversion, fT far above the loop

* loads
xload1 outn ctl vdd vdd sg13_lv_pmos w=4u l=4u  ; 1 uA, half the tail, long for ro
xload2 outp ctl vdd vdd sg13_lv_pmos w=4u l=4u  ; 1 uA, half the tail, long for ro
.ends ota2_core

* Each refresh capacitor is charged to vocm - ref in p1 and put across its sense capacitor
* in p2, so the outputs settle where the load gates sit at ref.
.subckt ota2_cmfb outp outn ctl vocm vbn p1 p1_b p2 p2_b vdd vss

* load-gate reference
* A local diode, not the bias's vbp. The refresh capacitors draw charge from their reference
* every cycle until the outputs settle, and on vbp that held the bias back for about 10 us
* after power-up and moved the trimmed current by 7 %.
xrefn ref vbn vss vss sg13_lv_nmos w=1u l=2u   ; half the vbn unit
xrefp ref ref vdd vdd sg13_lv_pmos w=5u l=4u  ; a load and a quarter, for the tail's low Vds

* sense capacitors
xcsp ctl outp cap_cmim w=4.47u l=4.47u  ; 30 fF, about a fifth of the load gates
xcsn ctl outn cap_cmim w=4.47u l=4.47u  ; 30 fF

* refresh capacitors
xcrp rcp rop cap_cmim w=3.16u l=3.16u   ; 15 fF, half the sense capacitor
xcrn rcn ron cap_cmim w=3.16u l=3.16u   ; 15 fF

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
.ends ota2_cmfb
