Macorel comparator resolution near its trip point, strobed and read through the logic's kit buffers

vsupply vdd 0 {vdd}
xbias ib_tia ib_int iref_trim vcm1 vcm2 vg vdd 0 bias

* strobe from the logic through its kit buffer, rising 1 ns into each run
vstrobe cmp_clk_l 0 pulse(0 {vdd} 1n 50p 50p 20n 40n)
xcmp_clk_buffer cmp_clk cmp_clk_l vdd 0 sg13g2_buf_2
cw_cmp_clk cmp_clk 0 10f

* The input is the integrator's level plus a differential step, through the integrator's output
* impedance: about 2.9 kohm a side up to 150 MHz, falling as 0.21 pF above 300 MHz (AC run at tt,
* integrating). The decision is loaded by the chain's wiring and its kit buffer into the logic.
.subckt held_comparator step cmp_clk vcm2 decision_i vdd vss
bsource_p source_p vss v = v(vcm2) + 0.5 * v(step)
bsource_n source_n vss v = v(vcm2) - 0.5 * v(step)
rsource_p source_p int_p 2.9k
rsource_n source_n int_n 2.9k
csource_p int_p vss 0.2p
csource_n int_n vss 0.2p
cw_int_p int_p vss 10f
cw_int_n int_n vss 10f
xcomparator int_p int_n cmp_clk decision decision_b vdd vss comparator
cw_decision decision vss 20f
cw_decision_b decision_b vss 10f
xdecision_buffer decision_i decision vdd vss sg13g2_buf_2
cw_decision_i decision_i vss 10f
.ends held_comparator

* The SR latch's state moves the trip point by a few tens of microvolts, so one comparator starts
* from a held low decision and one from a held high decision, and each trip point is found alone.
vstep_low step_low 0 0
vstep_high step_high 0 0
xlow step_low cmp_clk vcm2 rising vdd 0 held_comparator
xhigh step_high cmp_clk vcm2 falling vdd 0 held_comparator
.nodeset v(xlow.decision)=0 v(xlow.decision_b)={vdd} v(xhigh.decision)={vdd} v(xhigh.decision_b)=0

.control
* The steps are a few microvolts on 0.45 V, under the default tolerances.
option reltol=1e-6 vntol=1e-9 noinit

* Vectors made before the first run stay in the constant plot, which outlives each run's plot.
let low_below = -200u
let low_above = 200u
let high_below = -200u
let high_above = 200u
let low_try = 0
let high_try = 0
let half_supply = 0
let vcm2_level = 0
let rising_ns = 0
let falling_ns = 0
let worst = 0

* trip points by bisection over 400 uV
let count = 0
while count < 10
  let low_try = (low_below + low_above) / 2
  let high_try = (high_below + high_above) / 2
  alter vstep_low dc = $&low_try
  alter vstep_high dc = $&high_try
  tran 5p 8n 0 1n
  let half_supply = v(vdd)[0] / 2
  let vcm2_level = v(vcm2)[0]
  meas tran low_final find v(rising) at=8n
  meas tran high_final find v(falling) at=8n
  if low_final > half_supply
    let low_above = low_try
  else
    let low_below = low_try
  end
  if high_final > half_supply
    let high_above = high_try
  else
    let high_below = high_try
  end
  destroy all
  let count = count + 1
end

* A trip point outside the bracket leaves one end where it started, and the figures are not printed.
if low_below < -199u | low_above > 199u | high_below < -199u | high_above > 199u
  echo "resolution: a trip point lies outside -200 to 200 uV"
else
  * strobe to the buffered decision, from the trip point's side that changes the held decision
  foreach margin 1m 100u 10u
    let low_try = low_above + $margin
    let high_try = high_below - $margin
    alter vstep_low dc = $&low_try
    alter vstep_high dc = $&high_try
    tran 5p 12n 0 1n
    meas tran rising_time trig v(cmp_clk_l) val=$&half_supply rise=1 targ v(rising) val=$&half_supply rise=1
    meas tran falling_time trig v(cmp_clk_l) val=$&half_supply rise=1 targ v(falling) val=$&half_supply fall=1
    let rising_ns = 1e9 * rising_time
    let falling_ns = 1e9 * falling_time
    echo "rising_{$margin}v_ns = $&rising_ns"
    echo "falling_{$margin}v_ns = $&falling_ns"
    if rising_ns > worst
      let worst = rising_ns
    end
    if falling_ns > worst
      let worst = falling_ns
    end
    destroy all
  end

  let trip_after_low_uv = 1e6 * (low_below + low_above) / 2
  let trip_after_high_uv = 1e6 * (high_below + high_above) / 2
  echo "vcm2_v = $&vcm2_level"
  echo "trip_after_low_uv = $&trip_after_low_uv"
  echo "trip_after_high_uv = $&trip_after_high_uv"
  echo "worst_ns = $&worst"
end
.endc
.end
