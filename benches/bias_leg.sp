* Switched legs of the bias alone, deg, von and park held, turned on and off through a kit buffer

* The drawn bias is one flat netlist, so the legs under test come from the schematic. The sign-off
* takes the subcircuit bias out of this file, so xref below is still the drawn cell.
.include $ROOT/circuits/bias.sp

* reference bias at code 10000, whose levels the legs are held at
vsup vdd 0 pwl(0 0 1u {vdd})
xc4 c4 vdd vdd 0 sg13g2_buf_1
xc0 c0 0 vdd 0 sg13g2_buf_1
xref c4 c0 c0 c0 c0 vbn vbp vocm vsense vdd 0 bias

* held levels
bdeg deg 0 v = v(xref.deg)
bvon von 0 v = v(xref.von)
bpark park 0 v = v(xref.park)

* code edge with a real rise: on at 8 us, off at 12 us
vcode code_src 0 pwl(0 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
xbuf code code_src vdd 0 sg13g2_buf_1

* each leg alone on its own current probe
vm4 deg d4 0
vm3 deg d3 0
vm2 deg d2 0
vm1 deg d1 0
vm0 deg d0 0
xleg4 d4 von park code vdd 0 bias_leg4
xleg3 d3 von park code vdd 0 bias_leg3
xleg2 d2 von park code vdd 0 bias_leg2
xleg1 d1 von park code vdd 0 bias_leg1
xleg0 d0 von park code vdd 0 bias_leg0

.option method=gear reltol=1e-4
.tran 1n 16u 0 2n
.control
save v(code) i(vm4) i(vm3) i(vm2) i(vm1) i(vm0)
run
set wr_singlescale
set wr_vecnames
wrdata bias_leg.txt v(code) i(vm4) i(vm3) i(vm2) i(vm1) i(vm0)
.endc
.end
