* cmp: input offset, decisions at 1 mV and decision time, at the running and calibrating levels

.param tclk = 312.5n
.param t0 = 20n
.param cal_on = 0
.param test = 0
.param pre = 0
.param cm_run = 0.70
.param cm_cal = 0.5

* The model bench needs the running offset alone (cases 1 and 2 below).
.param offset_only = 0
.csparam offset_only = {offset_only}

* supply and bias unit
vdd vdd 0 {vdd}
ibn vdd vbn 2u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
xw_vbn vbn 0 cparasitic c=20f

* cal and cal_b through kit cells, as the logic drives them
vcal cal_in 0 {cal_on * vdd}
xcal cal cal_in vdd 0 sg13g2_buf_1
xcalb cal_b cal_in vdd 0 sg13g2_inv_1

* Strobe: the rise of p1 through a kit inverter, with the wire load of the clock generator's
* output. Strobe k rises at t0 + k tclk and the input moves 150 ns later, in p2, as y2 does.
vstb strobe_b 0 pulse({vdd} 0 {t0} 1n 1n 145n {tclk})
xstb strobe strobe_b vdd 0 sg13g2_inv_1
xw_strobe strobe 0 cparasitic c=30f

* Differential input. test 1: the bisection, with a kick of the sign of pre at the first
* strobe and the trial value (vtrial) at the second. test 0: 1 mV steps about the offset found
* (vtrial), which move q at every strobe.
.param kick = 20m
.param t1 = {t0 + 150n}
vseq dseq 0 pwl(0 -1m {t1} -1m {t1 + 1n} 1m {t1 + tclk} 1m {t1 + tclk + 1n} -1m {t1 + 2*tclk} -1m
+ {t1 + 2*tclk + 1n} 1m {t1 + 3*tclk} 1m {t1 + 3*tclk + 1n} -1m {t1 + 4*tclk} -1m {t1 + 4*tclk + 1n} 1m)
vpre dpre 0 pwl(0 {pre * kick} {t1} {pre * kick} {t1 + 1n} 0)
vtrial dtrial 0 dc 0
.param use_seq = {test < 0.5 ? 1 : 0}
.param use_trial = {1 - use_seq}
bdiff diff 0 v = {use_seq} * v(dseq) + {use_trial} * v(dpre) + v(dtrial)

* Running inputs: int2's outputs, about 40 kOhm closed-loop at ota2's 2 uA, split evenly.
.param run_half = {cal_on < 0.5 ? 0.5 : 0}
brun_p run_p 0 v = {cm_run} + {run_half} * v(diff)
brun_n run_n 0 v = {cm_run} - {run_half} * v(diff)
rinp run_p inp 40k
rinn run_n inn 40k
xw_inp inp 0 cparasitic c=5f
xw_inn inn 0 cparasitic c=5f

* Calibrating inputs: vsense, a tap of the sense string (about 100 kOhm), against vref through
* its 1 kOhm and 100 pF. The whole difference is on vsense.
.param sense_gain = {cal_on > 0.5 ? 1 : 0}
bsense sense_src 0 v = {cm_cal} + {sense_gain} * v(diff)
rsenp sense_src senp 100k
xw_senp senp 0 cparasitic c=5f
vref vref_src 0 {cm_cal}
rref vref_src senn 1k
cref senn 0 100p

xdut inp inn senp senn cal cal_b strobe q qb vbn vdd 0 cmp

* loads of q: the clock generator's DAC-gate inverter and the logic's input
xq1 q_b1 q vdd 0 sg13g2_inv_1
xq2 q_b2 q vdd 0 sg13g2_inv_1
xw_q q 0 cparasitic c=3f

.options method = gear reltol = 1e-4
.control
save v(strobe) v(q) v(qb) v(diff) v(dseq)
set wr_singlescale
set wr_vecnames

* Thresholds by bisection: the input at which the second decision flips. Cases 1 to 4 follow a
* high and a low decision on a 20 mV kick, at the running and then the calibrating level, and
* their means are the offsets. Case 5 follows a low decision on 250 mV, the swing of y2, at the
* running level, and is searched over +-60 mV because mismatch moves it by tens of mV.
alterparam test = 1
set cases = ( 1 2 3 4 5 )
if offset_only > 0.5
  set cases = ( 1 2 )
end
foreach case $cases
  if $case eq 1
    alterparam cal_on = 0
    alterparam pre = 1
  end
  if $case eq 2
    alterparam pre = -1
  end
  if $case eq 3
    alterparam cal_on = 1
    alterparam pre = 1
  end
  if $case eq 4
    alterparam pre = -1
  end
  set span = 20e-3
  if $case eq 5
    alterparam cal_on = 0
    alterparam kick = 250m
    set span = 60e-3
  end
  reset
  set low = -$span
  set high = $span
  set steps = 0
  while $steps < 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vtrial dc = $middle
    tran 5n 440n
    meas tran q_end find v(q) at = 432.5n
    meas tran qb_end find v(qb) at = 432.5n
    if q_end > qb_end
      set high = $middle
    else
      set low = $middle
    end
    let count = $steps + 1
    set steps = "$&count"
  end
  let threshold = ($low + $high) / 2
  set threshold_$case = "$&threshold"
end

let offset_run = ($threshold_1 + $threshold_2) / 2
let run_offset_mv = 1000 * offset_run
let run_memory_mv = 1000 * ($threshold_1 - $threshold_2)
echo "run_offset_mv = $&run_offset_mv"
echo "run_memory_mv = $&run_memory_mv"
if offset_only < 0.5
  let offset_cal = ($threshold_3 + $threshold_4) / 2
  let cal_offset_mv = 1000 * offset_cal
  let cal_memory_mv = 1000 * ($threshold_3 - $threshold_4)
  let run_overdrive_mv = 1000 * $threshold_5 - run_offset_mv
  echo "run_overdrive_mv = $&run_overdrive_mv"
  echo "cal_offset_mv = $&cal_offset_mv"
  echo "cal_memory_mv = $&cal_memory_mv"
  set offset_run = "$&offset_run"
  set offset_cal = "$&offset_cal"

  * decisions about the offset, at the running level, then at the calibrating level
  alterparam test = 0
  alterparam cal_on = 0
  reset
  alter vtrial dc = $offset_run
  tran 5n 1.7u
  wrdata cmp_run.txt v(strobe) v(q) v(dseq)
  alterparam cal_on = 1
  reset
  alter vtrial dc = $offset_cal
  tran 5n 1.7u
  wrdata cmp_cal.txt v(strobe) v(q) v(dseq)
end
.endc
.end
