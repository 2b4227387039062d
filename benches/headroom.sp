* headroom: int1 and int2 driven to their -6 dBFS swing peaks, pair and load margins

.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp

.param tclk = 312.5n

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

* clocks: the run starts in p2 with two cycles of reset
vp2 p2_src 0 pulse({vdd} 0 145n 1n 1n {tclk-147n} {tclk})
vp2b p2_b_src 0 pulse(0 {vdd} 145n 1n 1n {tclk-147n} {tclk})
vp2d p2d_src 0 pulse({vdd} 0 149n 1n 1n {tclk-151n} {tclk})
vp2db p2d_b_src 0 pulse(0 {vdd} 149n 1n 1n {tclk-151n} {tclk})
vp1 p1_src 0 pulse(0 {vdd} 155n 1n 1n 145n {tclk})
vp1b p1_b_src 0 pulse({vdd} 0 155n 1n 1n 145n {tclk})
vp1d p1d_src 0 pulse(0 {vdd} 155n 1n 1n 149n {tclk})
vp1db p1d_b_src 0 pulse({vdd} 0 155n 1n 1n 149n {tclk})
vcal cal_src 0 pwl(0 {vdd} {2*tclk-6n} {vdd} {2*tclk-5n} 0)
vcalb cal_b_src 0 pwl(0 0 {2*tclk-6n} 0 {2*tclk-5n} {vdd})
rp1 p1_src p1 200
rp1b p1_b_src p1_b 200
rp1d p1d_src p1d 200
rp1db p1d_b_src p1d_b 200
rp2 p2_src p2 200
rp2b p2_b_src p2_b 200
rp2d p2d_src p2d 200
rp2db p2d_b_src p2d_b 200
rcal cal_src cal 200
rcalb cal_b_src cal_b 200

* int1: y1 climbs by 85 mV a cycle to +0.34 V (cycle 5), falls to -0.34 V (cycle 13) and
* returns. The input is sampled in the p1 before each integration.
vinp vinp_src 0 pwl(0.0n 0.2500 462.5n 0.2500 463.5n 0.1700 1712.5n 0.1700 1713.5n 0.3300 4212.5n 0.3300 4213.5n 0.1700 5462.5n 0.1700 5463.5n 0.2500)
vinn vinn_src 0 pwl(0.0n 0.2500 462.5n 0.2500 463.5n 0.3300 1712.5n 0.3300 1713.5n 0.1700 4212.5n 0.1700 4213.5n 0.3300 5462.5n 0.3300 5463.5n 0.2500)
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
vdac1p dac1_p_src 0 pwl(0 0 311.5n 0 312.5n {vdd} 461.5n {vdd} 462.5n 0 1874.0n 0 1875.0n {vdd} 2024.0n {vdd} 2025.0n 0 2186.5n 0 2187.5n {vdd} 2336.5n {vdd} 2337.5n 0 2499.0n 0 2500.0n {vdd} 2649.0n {vdd} 2650.0n 0 2811.5n 0 2812.5n {vdd} 2961.5n {vdd} 2962.5n 0 3124.0n 0 3125.0n {vdd} 3274.0n {vdd} 3275.0n 0 3436.5n 0 3437.5n {vdd} 3586.5n {vdd} 3587.5n 0 3749.0n 0 3750.0n {vdd} 3899.0n {vdd} 3900.0n 0 4061.5n 0 4062.5n {vdd} 4211.5n {vdd} 4212.5n 0)
vdac1n dac1_n_src 0 pwl(0 {vdd} 149n {vdd} 150n 0 624.0n 0 625.0n {vdd} 774.0n {vdd} 775.0n 0 936.5n 0 937.5n {vdd} 1086.5n {vdd} 1087.5n 0 1249.0n 0 1250.0n {vdd} 1399.0n {vdd} 1400.0n 0 1561.5n 0 1562.5n {vdd} 1711.5n {vdd} 1712.5n 0 4374.0n 0 4375.0n {vdd} 4524.0n {vdd} 4525.0n 0 4686.5n 0 4687.5n {vdd} 4836.5n {vdd} 4837.5n 0 4999.0n 0 5000.0n {vdd} 5149.0n {vdd} 5150.0n 0 5311.5n 0 5312.5n {vdd} 5461.5n {vdd} 5462.5n 0 5624.0n 0 5625.0n {vdd} 5774.0n {vdd} 5775.0n 0)
rdac1p dac1_p_src dac1_p 200
rdac1n dac1_n_src dac1_n 200

* int2: y2 climbs by 130 mV a cycle to +0.26 V (cycle 3), falls to -0.26 V (cycle 7) and
* returns, from y1 = +-10 mV at its input
vy1p y1p_src 0 pwl(0.0n 0.7000 462.5n 0.7000 463.5n 0.7050 1087.5n 0.7050 1088.5n 0.6950 2337.5n 0.6950 2338.5n 0.7050 2962.5n 0.7050 2963.5n 0.7000)
vy1n y1n_src 0 pwl(0.0n 0.7000 462.5n 0.7000 463.5n 0.6950 1087.5n 0.6950 1088.5n 0.7050 2337.5n 0.7050 2338.5n 0.6950 2962.5n 0.6950 2963.5n 0.7000)
ry1p y1p_src y1p 1k
ry1n y1n_src y1n 1k
vdac2p dac2_p_src 0 pwl(0 0 311.5n 0 312.5n {vdd} 461.5n {vdd} 462.5n 0 1249.0n 0 1250.0n {vdd} 1399.0n {vdd} 1400.0n 0 1561.5n 0 1562.5n {vdd} 1711.5n {vdd} 1712.5n 0 1874.0n 0 1875.0n {vdd} 2024.0n {vdd} 2025.0n 0 2186.5n 0 2187.5n {vdd} 2336.5n {vdd} 2337.5n 0 3436.5n 0 3437.5n {vdd} 3586.5n {vdd} 3587.5n 0 4061.5n 0 4062.5n {vdd} 4211.5n {vdd} 4212.5n 0 4686.5n 0 4687.5n {vdd} 4836.5n {vdd} 4837.5n 0 5311.5n 0 5312.5n {vdd} 5461.5n {vdd} 5462.5n 0)
vdac2n dac2_n_src 0 pwl(0 {vdd} 149n {vdd} 150n 0 624.0n 0 625.0n {vdd} 774.0n {vdd} 775.0n 0 936.5n 0 937.5n {vdd} 1086.5n {vdd} 1087.5n 0 2499.0n 0 2500.0n {vdd} 2649.0n {vdd} 2650.0n 0 2811.5n 0 2812.5n {vdd} 2961.5n {vdd} 2962.5n 0 3124.0n 0 3125.0n {vdd} 3274.0n {vdd} 3275.0n 0 3749.0n 0 3750.0n {vdd} 3899.0n {vdd} 3900.0n 0 4374.0n 0 4375.0n {vdd} 4524.0n {vdd} 4525.0n 0 4999.0n 0 5000.0n {vdd} 5149.0n {vdd} 5150.0n 0 5624.0n 0 5625.0n {vdd} 5774.0n {vdd} 5775.0n 0)
rdac2p dac2_p_src dac2_p 200
rdac2n dac2_n_src dac2_n 200

* devices under test, int1 loaded by an int2 and int2 by the comparator's input capacitance
xint1 vinp vinn y1a y1b y1a y1b x1p x1n t1p t1n b1p b1n ctl1 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac1_p dac1_n cal cal_b vdd 0 int1
xload y1a y1b ya yb ya yb xlp xln bslp bsln ctll vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac2_p dac2_n cal cal_b vdd 0 int2
cya ya 0 20f
cyb yb 0 20f
xint2 y1p y1n y2a y2b y2a y2b x2p x2n bs2p bs2n ctl2 vref vocm vbn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dac2_p dac2_n cal cal_b vdd 0 int2
cy2a y2a 0 20f
cy2b y2b 0 20f

* Replicas of ota1's and ota2's upper input devices and loads. Their terminals copy the node
* voltages of the devices in int1 and int2, whose extracted netlists renumber their devices, so a
* replica shows its device's Vds and Vdsat on the drawn cell as on the schematic.
brd1 rd1 0 v = v(y1b)
brg1 rg1 0 v = v(x1p)
brs1 rs1 0 v = v(xint1.xota.xcore.mid1)
xr1hi rd1 rg1 rs1 0 sg13_lv_nmos w=32u l=0.5u
brd2 rd2 0 v = v(y1a)
brg2 rg2 0 v = v(x1n)
brs2 rs2 0 v = v(xint1.xota.xcore.mid2)
xr2hi rd2 rg2 rs2 0 sg13_lv_nmos w=32u l=0.5u
brl0 rl0 0 v = v(ctl1)
xr1load rd1 rl0 vdd vdd sg13_lv_pmos w=20u l=4u
xr2load rd2 rl0 vdd vdd sg13_lv_pmos w=20u l=4u
brd3 rd3 0 v = v(y2b)
brg3 rg3 0 v = v(x2p)
brs3 rs3 0 v = v(xint2.xota.xcore.mid1)
xr3hi rd3 rg3 rs3 0 sg13_lv_nmos w=8u l=0.5u
brd4 rd4 0 v = v(y2a)
brg4 rg4 0 v = v(x2n)
brs4 rs4 0 v = v(xint2.xota.xcore.mid2)
xr4hi rd4 rg4 rs4 0 sg13_lv_nmos w=8u l=0.5u
brl1 rl1 0 v = v(ctl2)
xr3load rd3 rl1 vdd vdd sg13_lv_pmos w=4u l=4u
xr4load rd4 rl1 vdd vdd sg13_lv_pmos w=4u l=4u

* Nodes that only capacitors reach are held at t = 0 only (CMFB nodes by the rule that
* their SC network settles to), through 10 kOhm, and left free afterwards.
bhctl1 ctl1 0 i = (time > 0 ? 0 : 1e-4) * (v(ctl1) - (v(vbp) + 0.5 * (v(y1a) + v(y1b)) - v(vocm)))
bhctll ctll 0 i = (time > 0 ? 0 : 1e-4) * (v(ctll) - (v(vbp) + 0.5 * (v(ya) + v(yb)) - v(vocm)))
bhbspl bslp 0 i = (time > 0 ? 0 : 1e-4) * (v(bslp) - (v(vocm)))
bhbsnl bsln 0 i = (time > 0 ? 0 : 1e-4) * (v(bsln) - (v(vocm)))
bhctl2 ctl2 0 i = (time > 0 ? 0 : 1e-4) * (v(ctl2) - (v(vbp) + 0.5 * (v(y2a) + v(y2b)) - v(vocm)))
bhbsp2 bs2p 0 i = (time > 0 ? 0 : 1e-4) * (v(bs2p) - (v(vocm)))
bhbsn2 bs2n 0 i = (time > 0 ? 0 : 1e-4) * (v(bs2n) - (v(vocm)))

.options method = gear reltol = 1e-4
.control
save v(y1a) v(y1b) v(y2a) v(y2b)
save @n.xr1hi.nsg13_lv_nmos[vds] @n.xr1hi.nsg13_lv_nmos[vdss]
save @n.xr2hi.nsg13_lv_nmos[vds] @n.xr2hi.nsg13_lv_nmos[vdss]
save @n.xr1load.nsg13_lv_pmos[vds] @n.xr1load.nsg13_lv_pmos[vdss]
save @n.xr2load.nsg13_lv_pmos[vds] @n.xr2load.nsg13_lv_pmos[vdss]
save @n.xr3hi.nsg13_lv_nmos[vds] @n.xr3hi.nsg13_lv_nmos[vdss]
save @n.xr4hi.nsg13_lv_nmos[vds] @n.xr4hi.nsg13_lv_nmos[vdss]
save @n.xr3load.nsg13_lv_pmos[vds] @n.xr3load.nsg13_lv_pmos[vdss]
save @n.xr4load.nsg13_lv_pmos[vds] @n.xr4load.nsg13_lv_pmos[vdss]
tran 1n 5.7u

* swing at the peaks
let y1 = v(y1a) - v(y1b)
let y2 = v(y2a) - v(y2b)
meas tran y1_peak1 find y1 at = 1.7065u
meas tran y1_peak2 find y1 at = 4.2065u
meas tran y2_peak1 find y2 at = 1.0815u
meas tran y2_peak2 find y2 at = 2.3315u

* margins at the peaks, the worst side and instant
let mpair10 = 1000 * (abs(@n.xr1hi.nsg13_lv_nmos[vds]) - abs(@n.xr1hi.nsg13_lv_nmos[vdss]))
meas tran hr1_pair_00 find mpair10 at = 1.7065u
meas tran hr1_pair_01 find mpair10 at = 1.8625u
meas tran hr1_pair_02 find mpair10 at = 4.2065u
meas tran hr1_pair_03 find mpair10 at = 4.3625u
let mpair11 = 1000 * (abs(@n.xr2hi.nsg13_lv_nmos[vds]) - abs(@n.xr2hi.nsg13_lv_nmos[vdss]))
meas tran hr1_pair_10 find mpair11 at = 1.7065u
meas tran hr1_pair_11 find mpair11 at = 1.8625u
meas tran hr1_pair_12 find mpair11 at = 4.2065u
meas tran hr1_pair_13 find mpair11 at = 4.3625u
let hr1_pair_mv = hr1_pair_00
let hr1_pair_mv = min(hr1_pair_mv, hr1_pair_01)
let hr1_pair_mv = min(hr1_pair_mv, hr1_pair_02)
let hr1_pair_mv = min(hr1_pair_mv, hr1_pair_03)
let hr1_pair_mv = min(hr1_pair_mv, hr1_pair_10)
let hr1_pair_mv = min(hr1_pair_mv, hr1_pair_11)
let hr1_pair_mv = min(hr1_pair_mv, hr1_pair_12)
let hr1_pair_mv = min(hr1_pair_mv, hr1_pair_13)
echo "hr1_pair_mv = $&hr1_pair_mv"
let mload10 = 1000 * (abs(@n.xr1load.nsg13_lv_pmos[vds]) - abs(@n.xr1load.nsg13_lv_pmos[vdss]))
meas tran hr1_load_00 find mload10 at = 1.7065u
meas tran hr1_load_01 find mload10 at = 1.8625u
meas tran hr1_load_02 find mload10 at = 4.2065u
meas tran hr1_load_03 find mload10 at = 4.3625u
let mload11 = 1000 * (abs(@n.xr2load.nsg13_lv_pmos[vds]) - abs(@n.xr2load.nsg13_lv_pmos[vdss]))
meas tran hr1_load_10 find mload11 at = 1.7065u
meas tran hr1_load_11 find mload11 at = 1.8625u
meas tran hr1_load_12 find mload11 at = 4.2065u
meas tran hr1_load_13 find mload11 at = 4.3625u
let hr1_load_mv = hr1_load_00
let hr1_load_mv = min(hr1_load_mv, hr1_load_01)
let hr1_load_mv = min(hr1_load_mv, hr1_load_02)
let hr1_load_mv = min(hr1_load_mv, hr1_load_03)
let hr1_load_mv = min(hr1_load_mv, hr1_load_10)
let hr1_load_mv = min(hr1_load_mv, hr1_load_11)
let hr1_load_mv = min(hr1_load_mv, hr1_load_12)
let hr1_load_mv = min(hr1_load_mv, hr1_load_13)
echo "hr1_load_mv = $&hr1_load_mv"
let mpair20 = 1000 * (abs(@n.xr3hi.nsg13_lv_nmos[vds]) - abs(@n.xr3hi.nsg13_lv_nmos[vdss]))
meas tran hr2_pair_00 find mpair20 at = 1.0815u
meas tran hr2_pair_01 find mpair20 at = 1.2375u
meas tran hr2_pair_02 find mpair20 at = 2.3315u
meas tran hr2_pair_03 find mpair20 at = 2.4875u
let mpair21 = 1000 * (abs(@n.xr4hi.nsg13_lv_nmos[vds]) - abs(@n.xr4hi.nsg13_lv_nmos[vdss]))
meas tran hr2_pair_10 find mpair21 at = 1.0815u
meas tran hr2_pair_11 find mpair21 at = 1.2375u
meas tran hr2_pair_12 find mpair21 at = 2.3315u
meas tran hr2_pair_13 find mpair21 at = 2.4875u
let hr2_pair_mv = hr2_pair_00
let hr2_pair_mv = min(hr2_pair_mv, hr2_pair_01)
let hr2_pair_mv = min(hr2_pair_mv, hr2_pair_02)
let hr2_pair_mv = min(hr2_pair_mv, hr2_pair_03)
let hr2_pair_mv = min(hr2_pair_mv, hr2_pair_10)
let hr2_pair_mv = min(hr2_pair_mv, hr2_pair_11)
let hr2_pair_mv = min(hr2_pair_mv, hr2_pair_12)
let hr2_pair_mv = min(hr2_pair_mv, hr2_pair_13)
echo "hr2_pair_mv = $&hr2_pair_mv"
let mload20 = 1000 * (abs(@n.xr3load.nsg13_lv_pmos[vds]) - abs(@n.xr3load.nsg13_lv_pmos[vdss]))
meas tran hr2_load_00 find mload20 at = 1.0815u
meas tran hr2_load_01 find mload20 at = 1.2375u
meas tran hr2_load_02 find mload20 at = 2.3315u
meas tran hr2_load_03 find mload20 at = 2.4875u
let mload21 = 1000 * (abs(@n.xr4load.nsg13_lv_pmos[vds]) - abs(@n.xr4load.nsg13_lv_pmos[vdss]))
meas tran hr2_load_10 find mload21 at = 1.0815u
meas tran hr2_load_11 find mload21 at = 1.2375u
meas tran hr2_load_12 find mload21 at = 2.3315u
meas tran hr2_load_13 find mload21 at = 2.4875u
let hr2_load_mv = hr2_load_00
let hr2_load_mv = min(hr2_load_mv, hr2_load_01)
let hr2_load_mv = min(hr2_load_mv, hr2_load_02)
let hr2_load_mv = min(hr2_load_mv, hr2_load_03)
let hr2_load_mv = min(hr2_load_mv, hr2_load_10)
let hr2_load_mv = min(hr2_load_mv, hr2_load_11)
let hr2_load_mv = min(hr2_load_mv, hr2_load_12)
let hr2_load_mv = min(hr2_load_mv, hr2_load_13)
echo "hr2_load_mv = $&hr2_load_mv"
.endc
.end
