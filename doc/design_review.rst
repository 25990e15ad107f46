Design review
=============

The plan was reviewed twice before the first circuit was built. The first review worked concrete
cases through the plan without simulating and found R1 to R12; the plan was changed for each before design
started. The second review, also by reading alone, found S1 to S4 after the first circuit was
planned. A third review read the first chain as built, with its netlists, benches, results and run
times, and found T1 to T9, and a fourth read the drawn core, the model and the logic and found U1
to U12. Each finding keeps its id here with the run or test that now covers it.
Figures quoted below name their run in the datasheet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - Each squarer core had its own coupling capacitors, so the 20 MHz product could return only
       through the capacitors' reactance and most of it never reached the TIA.
     - Both cores share the channel-side nodes and one coupling capacitor per input, so the
       product circulates through the TIA with no capacitor in the loop.
     - chain bench (decisions, and the integrated signal it prints); the model bench's front-end
       block deck, the squarer into the loaded TIA
   * - R2
     - fatal
     - A 100 ohm squarer against 5 to 10 kohm of feedback gave the TIA a noise gain of 100 to 200
       and 23 to 41 degrees of margin with its real load.
     - Squarer R_on about 1 kohm, noise gain about 10, CF for the margin.
     - stability bench with the squarer, its capacitors and the 2 x 50 ohm source on the TIA,
       rows tia_pm_differential and tia_pm_common_mode
   * - R3
     - serious
     - The framing started on whichever clk edge followed rst_n, so a release one clk late
       inverted every bit.
     - Two-flop reset synchroniser and a sync input that frames the bits.
     - chain bench, which releases reset on an odd cycle of the link's frame and frames with sync
   * - R4
     - serious
     - A trim unit current from the beta multiplier moved the step by 0.58 to 3.7 times its share
       of the signal over the corners.
     - Trim reference from a fixed-overdrive replica, vg replica fed from the constant-gm
       current, half-unit source during the search.
     - calibration bench, 3 corners x 8 mismatch samples
   * - R5
     - serious
     - The integrator reset switch had no overdrive at slow with a 0.55 V output level.
     - Integrator output level vcm2 = vdd / 3 (0.40 V at 1.2 V), PMOS-input comparator; the reset
       switch keeps about 0.1 V of overdrive at slow.
     - chain bench prints the reset leftover (reset_leftover_mv)
   * - R6
     - serious
     - The TIA output floor and the ota_int input ceiling crossed at slow, hot and low supply.
     - Cascode gates from replica stacks at the same current density in both OTAs.
     - stability bench prints both output levels at each corner; make crossings (datasheet, Crossings)
   * - R7
     - serious
     - The vg replica's current would have lifted the vcm1 divider out of range.
     - The replica sources into its own divider node, sized with the replica current in it.
     - startup bench prints vcm1 and vg at each corner
   * - R8
     - serious
     - The CPU estimate missed the calibration time, so the calibration bench is the longest job.
     - Source silent during calibration, one bit of each sign for the integrated signal, run times
       recorded before the CI budget is fixed.
     - run times in the design notes; .ci/run prints its wall time
   * - R9
     - minor
     - The residual had no bracket when the search ends at code 0 or 63.
     - Bracket from the highest code decided low to the lowest decided high; no bracket fails.
     - unit tests of the residual measurement (tests/test_calibration.py)
   * - R10
     - minor
     - The 5 mV stretch row had no noise line.
     - Noise line in the budget, from .noise plus self-noise.
     - model bench, row ber_5mv (stretch) and the BER table of the datasheet
   * - R11
     - minor
     - The synthesised logic's supply current is missing from the transistor figure.
     - The flow bench prints OpenROAD's power estimate and the datasheet adds it.
     - flow bench (flow.power_uw) and the datasheet's supply current section
   * - R12
     - minor
     - The TIA's lag at 20 MHz and the LO phase error cost a share of the signal.
     - Counted in the budget; the bench aligns the clock to the transmitted offset.
     - chain bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - A sync pulse restarted the bit at cycle 0 without the reset cycle, so a misframed bit left in
       the integrator could cancel the first framed bit.
     - A sync sampled high loads cycle 19 (integrator reset, mixer off); cycle 0 starts on the next
       edge.
     - chain bench sends a misframed 0 before sync and a 1 as the first framed bit
   * - S2
     - serious
     - On matched devices the supply tone only reaches the common mode, so the supply row reads
       almost nothing; offsets turn it into a differential shift.
     - The supply tone is read after trim in the calibration bench, on its 8 mismatch samples at
       every corner; all 24 read up to 11.01% in the sign-off run of 1dee3ba.
     - row supply_tone (calibration.supply_shift_pct), 8 samples at tt, slow and fast
   * - S3
     - serious
     - The clk edge that samples sync was not defined; one clk of difference inverts the LO and
       every bit.
     - Sync is sampled on the rising clk edge one cycle before the bit boundary, so the link
       launches it from a flip-flop on the edge two cycles before; a 1 gives a positive product in
       cycle 0.
     - chain bench launches sync from a kit flip-flop clocked by the bench clock
   * - S4
     - serious
     - Calibration could finish before the bias had settled, freezing a wrong code.
     - rst_n must stay low until the supply ramp has ended. Every calibration run starts from a
       1 us supply ramp with rst_n released at its end, and the project holds its own start-up
       row, which also watches one trim DAC unit, to 1.0 us, inside the wait before the search.
     - calibration bench (every row of it starts from the ramp); row startup_before_search

Review of the first chain
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The sign-off run took 8.1 CPU hours, so a 2-core machine would run past CI's 120 minutes.
     - The supply bench merged into the calibration bench, one bit of 2.44 GHz signal per
       calibration run, and the clocked phases back at trtol 7 once the time-step stop was fixed;
       computed and measured run-time tables. The calibration stays at 22 bit periods rather than
       the 12 aimed at, because the decision noise asks for 20 votes.
     - run-time tables in the design notes; .ci/run prints the wall time and the CPU sum
   * - T2
     - serious
     - ngspice stopped with a time step too small a fraction of a nanosecond after a strobe, so a
       run failed its rows with no change to the circuit.
     - Traced in the deck of slow sample 7: across a step of about 300 ps through a slow latch
       decision the Newton iterate diverged, PSP returned NaN, and ngspice started every shorter
       retry from that iterate. The chain's netlist now holds the step under 100 ps for the first
       5 ns of each strobe, besides the 0.9 ns step limit and the lifted input limit of the bridges.
       Every run of the sign-off run of 1dee3ba ended. Closed.
     - design notes (time step too small); sign-off run of 1dee3ba
   * - T3
     - serious
     - The trim unit current went as vdd squared, so a supply move after calibration scaled the
       trim and moved the residual by a fifth of the untrimmed offset.
     - The unit current is a threshold voltage over an rppd resistor, the material of RIN, with
       feedback; it moves by under 0.5% across 1.08 to 1.32 V. Every calibration run moves the
       supply to the corner's far end and reads the residual there. That row then found the
       integrator's output level, a third of vdd, moving the offset at fast; vcm2 now copies the
       bias core's diode voltage.
     - row residual_after_supply_move, 8 samples at tt, slow and fast
   * - T4
     - serious
     - The trim DAC's mirror gate was pulled down by 200 nA after power-up, so the unit currents
       needed about 2.3 us and a short wait froze a wrong code.
     - A start-up kick pulls the DAC gate down until 14 sensing units carry 84% of their final
       current and then releases. Calibration runs start from the ramp.
     - start-up row (settle_us now includes one unit's current); the calibration bench
   * - T5
     - serious
     - A wrong decision at distance d from the trip point leaves a residual of half a step plus d,
       and the noiseless benches cannot show how often noise causes it.
     - Decision noise at the strobe from a .noise run of the chain in its calibration state, and
       vote counts per step from a Monte Carlo of the logic's search against the margin, for a
       failure rate under 1e-4.
     - noise bench; make votes; design notes (calibration noise and vote counts); make
       calibration-statistics on the chain model with seeded decision noise
   * - T6
     - serious
     - The planted circuit fault edited only ota_tia's schematic, which no longer reaches the
       simulation once ota_tia is extracted.
     - The patch makes the same slip in the schematic and in the layout script, and the fault's
       build remakes the extracted netlist.
     - [[fault]] tia_cmfb_zero_bypassed in the chain's and ota_tia's configurations
   * - T7
     - minor
     - The TIA's loop gain is about 2 at 20 MHz, so its gain follows the OTA's gm, not RF.
     - The chain model takes the TIA's closed-loop gain from its block run.
     - model bench (TIA gain, natural frequency and quality from the front-end block deck), row
       model_agreement
   * - T8
     - minor
     - A fault that lowers the conversion gain moves transistors and model alike, so
       model_agreement cannot catch it.
     - The model's fault is caught by a binding row on a model figure.
     - own row signal_over_trim_step on the model, and the planted fault
       integrator_input_resistors_narrow that it catches (signoff faults check)
   * - T9
     - minor
     - The measurement expected exactly 18 strobes in groups of three, and the logic's 2-bit vote
       counter would turn 5 votes into 1.
     - The logic's counters are sized from its parameters, which it checks at elaboration; the
       measurement reads the wait and the vote counts from the logic and refuses a search whose
       codes do not follow its own decisions.
     - tests/test_calibration.py (unequal vote counts in both orders, garbled searches)

Architecture changes after the third review
-------------------------------------------

The supply tone, the supply move and the signal bit moved into the calibration bench, which starts
from a supply ramp. The trim reference became a threshold over rppd, and the trim DAC gained a
start-up kick. The search waits 2 bit periods and takes its vote counts per step from the noise
estimate. The squarer and ota_tia are drawn and the chain runs on their extracted layouts, with
each device's fingers joined again in the netlist it simulates.


Fourth review
-------------

A fourth review read the chain with its drawn squarer and ota_tia, the model, the logic's benches
and the flow, with the run logs of a whole sign-off run, and ran six short AC decks. It found U1 to
U12. U1, U2, U7, U8 and U9 are repaired in the cut described in the design notes (run time);
U3 to U6 and U10 to U12 are open and planned next.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - serious
     - The configurations of kind analog listed all seven cells, and three pending rows blamed
       signoff for failing their rows while a cell of the bench had no layout.
     - squarer.toml and ota_tia.toml list only their drawn cell, the stability bench includes the
       schematic netlists of every cell, and macorel.toml, which lists every cell, drops those
       copies. The three rows left signoff/pending.
     - signoff run of squarer.toml and ota_tia.toml, which end SIGNOFF PASS
   * - U2
     - serious
     - The whole sign-off run took 93 minutes on 8 cores and 10.5 CPU hours, 78% of CI's cap.
     - Profile by phase and device class; a search step ends on its first majority; each trim bit
       one device of 2^k unit fingers; the supply move and the chain's timeline shortened; the
       2.44 GHz phases on the trapezoidal rule. The sign-off run of a57ebfa took 58.6 minutes
       and 7.05 CPU hours; open while the run exceeds 4 CPU hours, and above the 6 of the next bar.
     - run-time tables in the design notes; .ci/run's CPU sum; row ci-time-two-cores
   * - U3
     - serious
     - The crossings repeat the slow corner and never run the chain's decisions.
     - Open: every process, supply and temperature end that the corners skip, with the chain.
     - not yet covered
   * - U4
     - serious
     - signal_over_trim_step reads the model's signal for the ideal 20 MHz product, which the
       64-tone bench signal does not reach.
     - Open: the model's signal from the 64-tone bench signal.
     - not yet covered
   * - U5
     - serious
     - The vote counts and the calibration statistics come from constants typed in from older runs.
     - Open: read them from run outputs.
     - not yet covered
   * - U6
     - serious
     - The supply tone moves tt sample 3's decision by 11.0% of its signal against 1.04% with
       matched devices.
     - Open: find and close the path from the supply to the TIA's differential output.
     - not yet covered
   * - U7
     - minor
     - The stability bench never ran the integrator in its hold state, in which the comparator
       strobes.
     - A third state with the mixer open and en low, the summing nodes held at their integrating
       level through inductors that are open at the swept frequencies; the integrator's rows read
       the worst of the three states, and a loop that never crosses unity fails the measurement.
     - rows int_pm_differential and int_pm_common_mode; tests/test_stability.py
   * - U8
     - minor
     - The squarer's dummies sat on outp and outn, and its extraction holds two floating nets.
     - Each dummy sits one pitch out on its own diffusion with gate, source and drain on vss, so
       signoff drops it. The two floating nets are the poly bodies of the gate resistors, which
       Magic gives nodes of their own that only coupling capacitors reach; a ptap strip along each
       resistor left them, so that part stays in signoff/pending with a 'tool:' reason.
     - LVS of squarer.toml and its planted crosswise quad; row squarer-extraction-floating-nets
   * - U9
     - minor
     - flow/control.sdc allowed the decision 11 ns after the falling clk edge, while a transistor
       run had recorded 13 ns near the trip point.
     - The logic reads the decision on the falling edge in the reset cycle, a whole clk after the
       strobe, and the SDC takes 2 ns for cmp_clk and 5 ns for the comparator. A resolution bench
       finds the trip point after either held decision and times 1 mV to 10 uV past it, 3.65 ns at
       worst (slow).
     - row decision_resolution; flow slack rows
   * - U10
     - minor
     - The supply tone and supply move figures read the integrator's held voltage and leave out
       the comparator's own threshold shift.
     - Open: bound the comparator's share by a comparator run.
     - not yet covered
   * - U11
     - serious
     - The BER curves draw the decision noise over one tone seed and leave out the noise
       reference's self-noise.
     - Open: draw the self-noise over many seeds.
     - not yet covered
   * - U12
     - serious
     - The integrated signal moves with mismatch by up to a fifth.
     - Open: find the block whose mismatch moves the conversion gain and size it.
     - not yet covered
