* Bias trim range: Ibias Rsense at the DC operating point of each of the 32 codes

* One source counts the code from 0 to 31, and each bit line is its binary digit at the supply,
* driven through a kit sg13g2_buf_1 as the modulator's code buffers drive the bias. Half a count
* is added before the floor, so an integer point never rounds down.
vcount count 0 0
bb4 b4 0 v = {vdd} * (floor((v(count) + 0.5) / 16) - 2 * floor((v(count) + 0.5) / 32))
bb3 b3 0 v = {vdd} * (floor((v(count) + 0.5) / 8) - 2 * floor((v(count) + 0.5) / 16))
bb2 b2 0 v = {vdd} * (floor((v(count) + 0.5) / 4) - 2 * floor((v(count) + 0.5) / 8))
bb1 b1 0 v = {vdd} * (floor((v(count) + 0.5) / 2) - 2 * floor((v(count) + 0.5) / 4))
bb0 b0 0 v = {vdd} * (floor(v(count) + 0.5) - 2 * floor((v(count) + 0.5) / 2))
vsup vdd 0 {vdd}
xc4 code4 b4 vdd 0 sg13g2_buf_1
xc3 code3 b3 vdd 0 sg13g2_buf_1
xc2 code2 b2 vdd 0 sg13g2_buf_1
xc1 code1 b1 vdd 0 sg13g2_buf_1
xc0 code0 b0 vdd 0 sg13g2_buf_1

xbias code4 code3 code2 code1 code0 vbn vbp vocm vsense vdd 0 bias

* Rsense is the string below top, so Ibias Rsense is the voltage at top; measure/bias_range.py
* reads it against vref = 0.5 V and runs cal_sar's search on vsense. Each code has an operating
* point of its own: a .dc sweep from one code to the next needed gmin stepping at nearly every
* point and took seven times as long. A plain op missed a code in some samples, so every op starts
* with gmin stepping (noopiter), and the transient op that ngspice tries last integrates with gear,
* which went through where the trapezoidal rule stopped. rshunt puts 1 pS on every node, 0.5 pA
* against the 2 uA of Rsense. An op that still fails voids the run.
.options noopiter itl1=500 method=gear rshunt=1e12
.control
let code = 0
echo code top vsense code4 code0 > bias_range.txt
while code < 32
  alter vcount dc = code
  op
  echo $&code $&v(xbias.top) $&v(vsense) $&v(code4) $&v(code0) >> bias_range.txt
  let code = code + 1
end
.endc
.end
