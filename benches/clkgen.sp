clkgen non-overlap, delayed-phase fall and power

* The supply ramps up from zero, because the operating point of the delay line fails at slow.
vdd vdd 0 pwl(0 0 100n {vdd})

* Clock and comparator bit
* q changes 20 ns into p1, as the comparator's SR latch does, and alternates so that both DAC
* gates fire.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 155.25n 312.5n)
rclk clk_src clk 1k
vq q_src 0 pulse(0 {vdd} 31n 1n 1n 311.5n 625n)
rq q_src q 1k

xdut clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strobe dac_p dac_n vdd 0 clkgen

* Loads
* Switch gates that each clock drives in the modulator, at about 1.7 fF per um of 0.13 um gate,
* plus 10 to 15 fF of wiring
xl1 p1 0 cparasitic c=60f
xl2 p1_b 0 cparasitic c=40f
xl3 p1d 0 cparasitic c=40f
xl4 p1d_b 0 cparasitic c=40f
xl5 p2 0 cparasitic c=60f
xl6 p2_b 0 cparasitic c=40f
xl7 p2d 0 cparasitic c=40f
xl8 p2d_b 0 cparasitic c=40f
xl9 strobe 0 cparasitic c=30f
xl10 dac_p 0 cparasitic c=30f
xl11 dac_n 0 cparasitic c=30f

.options method=gear reltol=1e-4
.save v(vdd) i(vdd) v(p1) v(p1_b) v(p1d) v(p1d_b) v(p2) v(p2_b) v(p2d) v(p2d_b) v(strobe) v(dac_p) v(dac_n)
.tran 1n 2.2u 0 10n

.control
run
let supply = vecmax(v(vdd))
let half = supply/2
let period = 312.5e-9
let gap = 1

* Two cycles, so that each DAC gate rises once (q is high in even cycles)
set dac = dac_p
foreach cycle 4 5
  let start = 10e-9 + $cycle*period
  let middle = start + period/2

  * p1 to p2
  meas tran fall1 when v(p1)=$&half fall=1 td=$&middle
  meas tran fall1d when v(p1d)=$&half fall=1 td=$&middle
  meas tran fallst when v(strobe)=$&half fall=1 td=$&middle
  meas tran rise1b when v(p1_b)=$&half rise=1 td=$&middle
  meas tran rise1db when v(p1d_b)=$&half rise=1 td=$&middle
  meas tran rise2 when v(p2)=$&half rise=1 td=$&middle
  meas tran rise2d when v(p2d)=$&half rise=1 td=$&middle
  meas tran fall2b when v(p2_b)=$&half fall=1 td=$&middle
  meas tran fall2db when v(p2d_b)=$&half fall=1 td=$&middle
  meas tran risedac when v($dac)=$&half rise=1 td=$&middle
  let last = fall1
  if fall1d > last
    let last = fall1d
  end
  if fallst > last
    let last = fallst
  end
  if rise1b > last
    let last = rise1b
  end
  if rise1db > last
    let last = rise1db
  end
  let first = rise2
  if rise2d < first
    let first = rise2d
  end
  if fall2b < first
    let first = fall2b
  end
  if fall2db < first
    let first = fall2db
  end
  if risedac < first
    let first = risedac
  end
  if first - last < gap
    let gap = first - last
  end
  let delay1 = fall1d - fall1

  * p2 to p1
  let next = start + period
  meas tran fall2 when v(p2)=$&half fall=1 td=$&next
  meas tran fall2d when v(p2d)=$&half fall=1 td=$&next
  meas tran rise2b when v(p2_b)=$&half rise=1 td=$&next
  meas tran rise2db when v(p2d_b)=$&half rise=1 td=$&next
  meas tran falldac when v($dac)=$&half fall=1 td=$&next
  meas tran rise1 when v(p1)=$&half rise=1 td=$&next
  meas tran rise1d when v(p1d)=$&half rise=1 td=$&next
  meas tran risest when v(strobe)=$&half rise=1 td=$&next
  meas tran fall1b when v(p1_b)=$&half fall=1 td=$&next
  meas tran fall1db when v(p1d_b)=$&half fall=1 td=$&next
  let last = fall2
  if fall2d > last
    let last = fall2d
  end
  if rise2b > last
    let last = rise2b
  end
  if rise2db > last
    let last = rise2db
  end
  if falldac > last
    let last = falldac
  end
  let first = rise1
  if rise1d < first
    let first = rise1d
  end
  if risest < first
    let first = risest
  end
  if fall1b < first
    let first = fall1b
  end
  if fall1db < first
    let first = fall1db
  end
  if first - last < gap
    let gap = first - last
  end
  let delay2 = fall2d - fall2
  set dac = dac_n
end

* Supply power over two whole cycles
let from = 10e-9 + 4*period
let to = from + 2*period
meas tran current avg i(vdd) from=$&from to=$&to

let gap_ns = gap*1e9
let p1d_delay_ns = delay1*1e9
let p2d_delay_ns = delay2*1e9
let power_uw = -current*supply*1e6
echo "gap_ns = $&gap_ns"
echo "p1d_delay_ns = $&p1d_delay_ns"
echo "p2d_delay_ns = $&p2d_delay_ns"
echo "power_uw = $&power_uw"
.endc
.end
