bootsw sampled-sine SFDR and terminal voltages
* sfdr.txt columns: time, held differential value, read strobe. Sample the held value on the
* strobe's falling edges from 5 us on (earlier samples are settling).

.param period=312.5n start=10n edge=0.5n gap=3.7n late=1.1n
.param frequency=21875 amplitude=0.25

vdd vdd 0 {vdd}

* Clocks
* Bench sources shaped like the clkgen outputs (rise 3.7 ns after the other phase's late fall,
* delayed phases falling 1.1 ns after the main ones). With clkgen itself, at about 8 s of CPU
* per simulated us, this run would take 45 minutes instead of under 3.
vp1 p1_src 0 pulse(0 {vdd} {start+late+gap} {edge} {edge} {period/2-late-gap-edge} {period})
vp1d p1d_src 0 pulse(0 {vdd} {start+late+gap} {edge} {edge} {period/2-gap-edge} {period})
vp1db p1d_b_src 0 pulse({vdd} 0 {start+late+gap} {edge} {edge} {period/2-gap-edge} {period})
vp2 p2_src 0 pulse(0 {vdd} {start+period/2+late+gap} {edge} {edge} {period/2-late-gap-edge} {period})
vp2d p2d_src 0 pulse(0 {vdd} {start+period/2+late+gap} {edge} {edge} {period/2-gap-edge} {period})
rp1 p1_src p1 1k
rp1d p1d_src p1d 1k
rp1db p1d_b_src p1d_b 1k
rp2 p2_src p2 1k
rp2d p2d_src p2d 1k

* Input and references
vinp inp_src 0 sin(0.25 {amplitude} {frequency})
vinn inn_src 0 sin(0.25 {-amplitude} {frequency})
rinp inp_src inp 1k
rinn inn_src inn 1k
vref vref_src 0 0.5
rref vref_src vref 1k
cref vref 0 100p
vcm cm_src 0 0.25
rcm cm_src cm 1k
ccm cm 0 100p

* Switches and sampling capacitors
xbp inp outp p1d p1d_b vdd 0 bootsw
xbn inn outn p1d p1d_b vdd 0 bootsw
xcsp topp outp cap_cmim w=18.26u l=18.26u
xcsn topn outn cap_cmim w=18.26u l=18.26u
xcwp outp 0 cparasitic c=5f
xcwn outn 0 cparasitic c=5f
xcwtp topp 0 cparasitic c=5f
xcwtn topn 0 cparasitic c=5f

* Top-plate and bottom-plate switches as in the first integrator
* At 0.5 V and slow a 1 um NMOS has 55 kOhm and a PMOS ten times more, so the top-plate
* switches are 4 um NMOS (14 kOhm, 7 ns with Cs1).
xtopp topp p1 vref 0 sg13_lv_nmos w=4u l=0.13u
xtopn topn p1 vref 0 sg13_lv_nmos w=4u l=0.13u
xreadp topp p2 sump 0 sg13_lv_nmos w=4u l=0.13u
xreadn topn p2 sumn 0 sg13_lv_nmos w=4u l=0.13u
xcmp outp p2d cm 0 sg13_lv_nmos w=1u l=0.13u
xcmn outn p2d cm 0 sg13_lv_nmos w=1u l=0.13u

* Readout
* An ideal charge amplifier per side holds the summing node at 0.5 V and is reset before p2, so
* each output moves by the charge that its top plate gives up.
vground ground 0 0.5
eampp ampp 0 ground sump 1e5
eampn ampn 0 ground sumn 1e5
cfp sump ampp 0.5p
cfn sumn ampn 0.5p
vreset reset 0 pulse(0 1 {start+1n} {edge} {edge} {period/2+late-1n} {period})
sresetp sump ampp reset 0 reset
sresetn sumn ampn reset 0 reset
.model reset sw vt=0.5 vh=0.1 ron=100 roff=1e12
vread read 0 pulse(1 0 {start+0.9*period} {edge} {edge} 10n {period})

.options method=gear reltol=1e-4
.save v(vdd) v(inp) v(inn) v(outp) v(outn) v(p1d) v(p1d_b) v(ampp) v(ampn) v(read)
.save v(xbp.gate) v(xbp.top) v(xbp.bottom) v(xbp.mid) v(xbp.cascode)
.save v(xbn.gate) v(xbn.top) v(xbn.bottom) v(xbn.mid) v(xbn.cascode)
.tran 1n 325.2u 0 10n

.control
run

* Held value
let held = v(ampp) - v(ampn)
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt held v(read)

* Worst terminal-pair voltage of every bootsw device
define larger(a, b) (a + b + abs(a - b))/2
define pairs(d, g, s, b) larger(larger(larger(abs(d - g), abs(d - s)), larger(abs(d - b), abs(g - s))), larger(abs(g - b), abs(s - b)))
let zero = 0*v(vdd)
let soa_v = 0
foreach side p n
  let gate = v(xb{$side}.gate)
  let top = v(xb{$side}.top)
  let bottom = v(xb{$side}.bottom)
  let mid = v(xb{$side}.mid)
  let cascode = v(xb{$side}.cascode)
  let input = v(in{$side})
  let output = v(out{$side})
  let worst = larger(pairs(input, gate, output, zero), pairs(gate, v(p1d_b), top, top))
  let worst = larger(worst, pairs(mid, v(p1d), v(vdd), v(vdd)))
  let worst = larger(worst, pairs(mid, gate, top, top))
  let worst = larger(worst, pairs(bottom, gate, input, zero))
  let worst = larger(worst, pairs(bottom, v(p1d_b), zero, zero))
  let worst = larger(worst, pairs(gate, v(vdd), cascode, zero))
  let worst = larger(worst, pairs(cascode, v(p1d_b), zero, zero))
  if vecmax(worst) > soa_v
    let soa_v = vecmax(worst)
  end
end
echo "soa_v = $&soa_v"
.endc
.end
