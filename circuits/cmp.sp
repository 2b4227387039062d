* Comparator: input mux, NMOS preamplifier, strobed latch and SR latch
.subckt cmp inp inn senp senn cal cal_b strobe q qb vbn vdd vss

* input mux
xmp0 inp cal_b gp vss sg13_lv_nmos w=1u l=0.13u $ wide enough for a few ns into the pair
xmp1 inp cal gp vdd sg13_lv_pmos w=2u l=0.13u $ carries the 0.70 V running level
xmp2 senp cal gp vss sg13_lv_nmos w=1u l=0.13u
xmp3 senp cal_b gp vdd sg13_lv_pmos w=2u l=0.13u
xmn0 inn cal_b gn vss sg13_lv_nmos w=1u l=0.13u
xmn1 inn cal gn vdd sg13_lv_pmos w=2u l=0.13u
xmn2 senn cal gn vss sg13_lv_nmos w=1u l=0.13u
xmn3 senn cal_b gn vdd sg13_lv_pmos w=2u l=0.13u

* preamplifier
xtail tail vbn vss vss sg13_lv_nmos w=1.5u l=2u $ 3/4 of the 2u/2u unit, 1.5 uA
xinp dm gp tail vss sg13_lv_nmos w=10u l=6u $ 60 um2 each, about 0.7 mV of pair offset
xinn dp gn tail vss sg13_lv_nmos w=10u l=6u
* Loads of rppd, twice Rsense, so that the drop of 0.75 units across them is 0.75 vref at every
* corner. A triode PMOS load dropped so much more when hot and slow that at 1.08 V and 85 C the
* outputs fell onto the tail and the latch never fired.
xldm1 vdd ldm1 vss rppd w=0.5u l=244.8u $ four 125k segments, 500k
xldm2 ldm1 ldm2 vss rppd w=0.5u l=244.8u
xldm3 ldm2 ldm3 vss rppd w=0.5u l=244.8u
xldm4 ldm3 dm vss rppd w=0.5u l=244.8u
xldp1 vdd ldp1 vss rppd w=0.5u l=244.8u
xldp2 ldp1 ldp2 vss rppd w=0.5u l=244.8u
xldp3 ldp2 ldp3 vss rppd w=0.5u l=244.8u
xldp4 ldp3 dp vss rppd w=0.5u l=244.8u

* strobed latch
* Both outputs rest high while strobe is low; on its rise the side of the higher
* preamplifier output falls.
xlt lt strobe vss vss sg13_lv_nmos w=2u l=0.13u $ tail switch
xla na dp lt vss sg13_lv_nmos w=3u l=0.5u $ its offset is divided by the preamplifier gain
xlb nb dm lt vss sg13_lv_nmos w=3u l=0.5u
xca xa xb na vss sg13_lv_nmos w=1u l=0.13u $ regeneration
xcb xb xa nb vss sg13_lv_nmos w=1u l=0.13u
xpa xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u
xra xa strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ reset
xrb xb strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrna na strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrnb nb strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SR latch holds the decision through the reset phase
* The inverters give xa and xb equal loads; a latch gate hung on them directly loads
* them by its state and pulls the next decision towards the last one.
xia sa xa vdd vss sg13g2_inv_1
xib sb xb vdd vss sg13g2_inv_1
xsq q sb qb vdd vss sg13g2_nor2_1
xsqb qb sa q vdd vss sg13g2_nor2_1
.ends cmp
