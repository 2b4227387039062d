* Bootstrapped NMOS input switch after Abo and Gray, with a limited boost

.subckt bootsw in out p1d p1d_b vdd vss

* Main switch
xmain in gate out vss sg13_lv_nmos w=2u l=0.13u ; 0.5 to 1.3 kOhm, gate charge under 5 % of the boost capacitor

* Boost capacitor and divider
* The boost capacitor is charged to vdd while off. When on, it shares its charge with the
* divider capacitor, which sits between the gate and the bottom plate, so the gate stands at
* vin + 0.77 vdd whatever vin is. At 1.32 V and 0.5 V input this keeps the gate under 1.6 V to
* the substrate, where a full vdd boost would reach 1.82 V.
xboost top bottom cap_cmim w=11.5u l=11.5u ; 200 fF, large against the gate's own load
xdivider gate bottom cap_cmim w=5.5u l=5.5u ; 45 fF, sets the 0.77 share with the gate load

* Recharge from vdd
* Two PMOS in series, because either one alone conducts during the on phase: the one gated by
* p1d when top is above vdd, the one gated by the switch gate when top is below vdd.
xcharge mid p1d vdd vdd sg13_lv_pmos w=1u l=0.13u ; recharges 200 fF well within 150 ns
xhold mid gate top top sg13_lv_pmos w=1u l=0.13u ; as xcharge

* Boost path
xconnect gate p1d_b top top sg13_lv_pmos w=2u l=0.13u ; lifts the gate load in about 1 ns
xfollow bottom gate in vss sg13_lv_nmos w=1u l=0.13u ; moves only parasitics, the plates float

* Reset while off
xbottom bottom p1d_b vss vss sg13_lv_nmos w=1u l=0.13u ; minimum practical width
xcascode gate vdd cascode vss sg13_lv_nmos w=1u l=0.13u ; keeps VDS and VDG of xpulldown under vdd
xpulldown cascode p1d_b vss vss sg13_lv_nmos w=1u l=0.13u ; gate off within 1 ns of p1d falling
.ends bootsw
