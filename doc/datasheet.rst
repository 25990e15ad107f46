Macorel datasheet
=================

Design
------

Macorel recovers 2 Mb/s bits from a noise-modulated 2.4 GHz signal. The signal holds a noise
reference and a copy shifted by 20 MHz whose sign is the bit. A squarer of four triode sg13_lv
NMOS multiplies the two into a 20 MHz current, a fully differential TIA turns it into a voltage,
and RIN feeds it through a passive four-switch mixer, driven at 20 MHz, into an active-RC
integrator. The integrator's output is sampled at the end of each bit by a StrongARM comparator.
A 6-bit trim DAC injects current at the integrator's summing nodes, and after reset a
successive-approximation search in the control logic sets it to null the chain's offset.

The squarer's two cores share the channel-side nodes behind one coupling capacitor per input, so
the product circulates through the TIA with no capacitor in its loop. The squarer's gate bias comes
from a replica of its device fed by the constant-gm current, and its on-resistance therefore
follows the poly resistors. Both OTAs are PMOS-input folded cascodes with continuous-time CMFB and
cascode gates from replica stacks inside each cell. The bias cell distributes 10 uA references,
vcm1 = vdd / 4 (TIA output level), vcm2 from a copy of the core's diode (integrator output level,
0.43 to 0.48 V over the corners and the supply range), vg and the trim reference.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Main sizes
   * - squarer
     - xschem/squarer.sch, layout/squarer.tcl
     - four 14/0.13 um devices (ng = 4), R_on about 1 kohm at V_GT 50 mV; 4 pF coupling, 1 pF gate
       capacitors, 100 kohm gate resistors; 80/0.13 um input short for calibration
   * - ota_tia
     - xschem/ota_tia.sch, layout/ota_tia.tcl
     - 800/0.3 um input pair in weak inversion, about 0.89 mA in all
   * - tia
     - spice/tia.spice
     - RF 4.4 kohm, CF 54 fF, RG 22 kohm (inputs at 0.83 of the output level)
   * - mixer
     - xschem/mixer.sch
     - four 10/0.13 um switches, kit-cell driver with 115 to 266 ps of non-overlap
   * - ota_int
     - xschem/ota_int.sch
     - 96/0.4 um input pair, about 0.28 mA
   * - integrator
     - spice/integrator.spice
     - RIN 20 kohm, CINT 0.2 pF, NMOS reset switches across the outputs and the summing nodes
   * - comparator
     - xschem/comparator.sch
     - PMOS-input StrongARM, 2/0.26 um pair, NAND SR latch behind kit inverters
   * - trim_dac
     - xschem/trim_dac.sch
     - bit k is one PMOS of 2^k fingers of 1/4 um, which the kit's mismatch spreads as 2^k
       separate units, and the half unit is two units in series. Unit current iref / 50 (about
       3.8 nA at tt)
   * - bias
     - xschem/bias.sch
     - constant-gm core of 10 uA at tt with start-up; divider for vcm1; diode copy for vcm2; vg replica;
       trim reference from a threshold voltage over 133 kohm of rppd, with a start-up kick on the
       trim DAC's mirror gate
   * - control
     - rtl/control.sv
     - reset synchroniser, bit timing, SAR search, output registers
   * - macorel
     - spice/macorel.spice
     - the chain, the logic's kit-cell buffers and 100 pF of on-die MIM decoupling

Every net of the SPICE levels carries an estimated 10 fF of wiring to vss; a net that runs through
two levels carries it once in each. The squarer and ota_tia are drawn, and the chain runs on their
extracted layouts (capacitance only). The squarer's outputs and ota_tia's inputs and common-mode
ports carry no estimate, because the layouts hold their wiring. The kit's sg13_lv subcircuits
compute each device's junction areas and perimeters from w and ng when a netlist gives none, as the
schematics do.

The leaf cells' schematics, drawn by `make plots` from the xschem files:

.. image:: plots/schematic_squarer.png

.. image:: plots/schematic_ota_tia.png

.. image:: plots/schematic_mixer.png

.. image:: plots/schematic_ota_int.png

.. image:: plots/schematic_comparator.png

.. image:: plots/schematic_trim_dac.png

.. image:: plots/schematic_bias.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rfp, rfn
     - in
     - differential input from a 100 ohm differential source, AC-coupled inside
   * - clk
     - in
     - 40 MHz clock, rising edges on the zero crossings of the received 20 MHz offset
   * - rst_n
     - in
     - active-low reset, synchronised by two flip-flops; calibration starts at its release
   * - sync
     - in
     - one-clk pulse that frames the bits
   * - bit_out
     - out
     - decided bit, valid from one bit_valid pulse to the next
   * - bit_valid
     - out
     - one-clk pulse from the falling clk edge that updates bit_out, across the rising edge that
       starts the next bit
   * - cal_done
     - out
     - high once the trim search has finished
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operation
---------

A bit lasts 20 clk cycles (500 ns). The logic drives the analog blocks through kit buffers:

.. list-table::
   :header-rows: 1

   * - clk cycle
     - lo
     - en
     - int_rst
     - cmp_clk
     - Action
   * - 0 to 17
     - 1 in even cycles
     - 1
     - 0
     - 0
     - integrate for 9 LO periods
   * - 18
     - 1
     - 0
     - 0
     - rises mid-cycle
     - mixer open, integrator holds, comparator strobes half a clk after the mixer opens
   * - 19
     - 0
     - 1
     - 1
     - falls mid-cycle
     - integrator and comparator reset; the logic reads the decision mid-cycle

The mixer stays closed during the reset cycle, and while reset is held, because it is the only
return for the trim DAC's common-mode current into the summing nodes.

Decisions. The comparator strobes on the falling clk edge half way into cycle 18, and the logic
reads its decision on the next falling edge, half way into cycle 19, a whole clk after the strobe,
as cmp_clk falls. The NAND SR latch behind the StrongARM holds the decision through the
comparator's reset. Trim and half change on that edge, half a clk before the reset cycle ends, so
every integration runs on a settled trim current. bit_out changes on the same edge and bit_valid
is high from it for one clk, so a receiver reads both on the rising edge that starts the next bit.

Framing. The sync input is sampled on the rising clk edge one cycle before a bit boundary. A high
sample loads cycle 19, so the integrator is reset whatever the previous framing held, and cycle 0
starts on the next rising edge. A link controller therefore launches sync from a flip-flop on the
rising edge two cycles before the boundary. Without sync the framing runs from the synchronised
reset release. A transmitted 1 gives a positive 20 MHz product in cycle 0.

Calibration. rst_n must stay low until the supply ramp has ended; it may rise at the ramp's end.
After the synchronised release the logic holds the input short (cal) on and waits 2 bit periods for
the bias and the trim DAC's unit current to settle, then runs six SAR steps from the offset-binary
code 100000 with the half-unit source on. Each step integrates the shorted input once a vote and
keeps or clears its bit by majority, and it ends as soon as the majority is decided, two agreeing
votes of three or three of five, so its decision is that of the full count. The full counts are
the parameter VOTES of the logic:

.. list-table::
   :header-rows: 1

   * - Step decides
     - trim[5]
     - trim[4]
     - trim[3]
     - trim[2]
     - trim[1]
     - trim[0]
   * - Votes, full count
     - 3
     - 3
     - 3
     - 3
     - 3
     - 5

They are set from the decision noise for a calibration failure rate under 1e-4 (design notes,
calibration noise and vote counts). The half unit is switched off on the edge that reads the
last vote, which moves the code by half a step, and cal falls and cal_done rises on the next
rising edge, the bit boundary. Calibration takes 15.135 bit periods from the release when the votes
of every step agree (13 search strobes) and 22.135 when every step needs its full count (20), from
the logic bench on commit 5eb6d0b. The search assumes a quiet antenna or a shorted input.

Supply after calibration. The trim unit current is a threshold voltage over an rppd resistor and
moves by under 0.5% across the whole supply range, and the integrator's output level moves by 15 to
19 mV, so the supply may drift anywhere within 1.08 to 1.32 V after calibration; the residual after
a move to the far end of the range is a row of the results.

Chain model
-----------

model/ holds a real-number SystemVerilog model of the analog chain, one module a block, which runs
in Icarus Verilog around control.sv. The squarer gives a current of its conversion gain times the
low-pass part of the squared input, the TIA is a second-order closed loop, the mixer turns the TIA's
output into a current through RIN and commutates it with lo while en is high, the integrator is a
leaky capacitor shorted by int_rst, and the trim DAC adds 2 code - 63 units and the half unit. The
comparator decides at each rising cmp_clk on the integrator's voltage plus its offset and a seeded
Gaussian decision noise, and holds the decision until the next strobe.

.. list-table::
   :header-rows: 1

   * - Port of chain_model
     - Type
     - Function
   * - rf_level
     - real in
     - received level of the present bit, V rms at the 2 x 50 ohm source
   * - data
     - in
     - the bit the received signal carries
   * - offset
     - real in
     - extra offset at the comparator's input, V, added at each strobe
   * - lo, en, int_rst, cmp_clk, cal, half, trim[5:0]
     - in
     - the logic's outputs, as on the transistor chain
   * - decision
     - out
     - the comparator's decision, 2 ns after the strobe

The model bench (`model`) runs the block decks of benches/model/ at each corner through signoff and
fits the parameters below: two tones at 2.43 and 2.45 GHz into the squarer and TIA, the integrator's
AC transfers, the trim DAC's operating points, and the chain's .noise run. It then runs two bits
("10", 10 mV rms) of macorel_analog with the squarer and ota_tia extracted, driven through kit
buffers, and the model on the same stimulus, and prints the worst relative error of the end-of-bit
voltage. The decision noise is a .noise estimate (design notes, calibration noise and vote
counts). The figures come from the model bench of the sign-off run of commit a57ebfa.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - squarer conversion gain, mA/V^2
     - 5.381
     - 5.492
     - 5.452
   * - TIA transimpedance, kohm
     - 5.500
     - 5.847
     - 4.759
   * - TIA natural frequency, MHz, and quality factor
     - 152.8, 0.80
     - 127.4, 0.82
     - 175.9, 0.75
   * - RIN, kohm
     - 20.22
     - 22.18
     - 18.39
   * - integrating capacitance, fF
     - 218.0
     - 239.9
     - 197.4
   * - integrator leak time constant, us
     - 2.14
     - 3.16
     - 1.30
   * - trim unit and half unit, nA
     - 3.787, 1.896
     - 3.998, 1.999
     - 3.634, 1.831
   * - decision noise, mV rms (.noise estimate)
     - 4.78
     - 3.86
     - 5.84
   * - end-of-bit voltage of the 1 and the 0, transistors, mV
     - 165.00, -145.27
     - 153.24, -134.77
     - 158.37, -143.04
   * - the same, model, mV
     - 164.50, -145.27
     - 154.67, -135.12
     - 163.30, -144.39

The transistor bits run on the trapezoidal rule at reltol 1e-4 and trtol 1, which read the
calibration bench's signal bit within 0.1% of a run at reltol 1e-5 (design notes, run time). The
model reads within 1% of them at tt and slow and 3.1% above them at fast.

Results
-------

Every figure here is from the sign-off run of commit a57ebfa (`.ci/run` on a clean clone, 8
cores), in which every run ended. "Transistors, extracted core" means transistors throughout, with
the squarer and ota_tia from their extracted layouts and every other cell from its schematic;
signoff labels these rows "schematic" because most cells of the benches are not drawn. Sample rows
give the worst of the 8 mismatch samples at each corner, and "matched devices" the corner's
nominal run. The phase margins are in Loop stability below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - View
   * - decisions of 10111001 after a misframed 0 and sync, wrong bits
     - 0
     - 0
     - 0
     - 0
     - transistors, extracted core
   * - integrator reset leftover, chain bench
     - 
     - 0.006 mV
     - 0.060 mV
     - 0.003 mV
     - transistors, extracted core
   * - residual offset after trim, worst of 8 mismatch samples
     - 15%
     - 7.27%
     - 6.21%
     - 5.85%
     - transistors, extracted core
   * - residual offset after trim, matched devices
     - 
     - 4.74%
     - 5.03%
     - 5.15%
     - transistors, extracted core
   * - residual after the supply moved to the far end of its range, worst of 8 samples (own row)
     - 15%
     - 7.46%
     - 10.98%
     - 12.28%
     - transistors, extracted core
   * - offset before trim, largest of 8 samples (stretch row)
     - none
     - 135.1%
     - 128.7%
     - 137.4%
     - transistors, extracted core
   * - integrated signal of the calibration bench's bit, matched devices
     - 
     - 152.9 mV
     - 142.1 mV
     - 148.8 mV
     - transistors, extracted core
   * - the same, range over the 8 mismatch samples
     - 
     - 145.3 to 161.4 mV
     - 131.3 to 159.9 mV
     - 143.6 to 150.9 mV
     - transistors, extracted core
   * - reset release to cal_done, bit periods, every run
     - 64
     - 15.14
     - 15.14
     - 15.14
     - transistors, extracted core
   * - decision shift by a 20 mV, 20 MHz supply tone, worst phase, worst of 8 samples
     - 20%
     - 8.59%
     - 10.55%
     - 6.01%
     - transistors, extracted core
   * - the same, matched devices
     - 
     - 0.98%
     - 0.97%
     - 0.84%
     - transistors, extracted core
   * - settling after a 1 us supply ramp, bias, one trim unit and both OTA levels
     - 10 us (1.0 us own row)
     - 0.48 us
     - 0.45 us
     - 0.56 us
     - transistors, extracted core
   * - trim unit current after the ramp
     - 
     - 3.79 nA
     - 4.00 nA
     - 3.64 nA
     - transistors, extracted core
   * - supply current at 1.2 V, 27 C
     - 2 mA
     - 1.12 mA
     - 
     - 
     - transistors, extracted core
   * - logic's strobe to the buffered decision, 10 uV to 1 mV past the trip point (own row)
     - 5 ns
     - 1.49 ns
     - 3.65 ns
     - 0.97 ns
     - transistors, comparator schematic
   * - model against transistors, end-of-bit integrator voltage
     - 10%
     - 0.30%
     - 0.94%
     - 3.11%
     - model and transistors
   * - bit error rate at 5 mV rms, decision noise a .noise estimate (stretch row)
     - 1e-3
     - 2.9e-11
     - 6.5e-14
     - 2.6e-8
     - model
   * - integrated signal at 10 mV rms over the trim step (own row)
     - 10 steps
     - 11.93
     - 11.18
     - 11.94
     - model
   * - failed checks of the logic bench around the chain model
     - 0
     - 0 of 1114
     - 
     - 
     - logic in Icarus, model
   * - outputs unknown after reset
     - 0
     - 0
     - 
     - 
     - logic in Icarus
   * - violations after detailed routing, stock OpenROAD flow
     - 0
     - 0
     - 
     - 
     - flow
   * - worst setup or hold slack, 5% derate, Liberty slow and fast
     - 0 ns
     - 
     - 0.30 ns
     - 0.13 ns
     - flow

Every calibration run of that sign-off run took 13 votes, the fewest, so the spare quiet bit before
the tone was never needed. The chain's bits run on the trapezoidal rule at reltol 1e-3, which
gives their signs but not the integrated signal to 1% (design notes, run time), so the integrated
signal is the calibration bench's. The offsets before trim moved when the trim DAC's bits became
one device each, which changes the netlist's device count and so, most likely, the mismatch draw
of the devices after them (the draws were not traced); sample 3 holds the largest at every corner,
and its residual after the supply move, 12.28% at fast, is the row with the least margin.

signoff/pending lists every open item. The plots are drawn by doc/plots.py from the run folders of
the sign-off run of a57ebfa.

.. image:: plots/chain_tt.png

.. image:: plots/stability_tt.png

Loop stability
--------------

The stability bench (benches/stability.sp) breaks each loop at a zero-volt probe and reads its loop
gain by Middlebrook's double injection, a voltage in series at the probe and then a current into its
feedback side. The TIA's loops see the squarer, its capacitors and the 2 x 50 ohm source; the
integrator's see RIN, the mixer, the trim DAC at mid code and the idle comparator. ota_int runs in
each state of a bit:

.. list-table::
   :header-rows: 1

   * - State
     - en
     - int_rst
     - Mixer
   * - integrate
     - high
     - low
     - closed
   * - reset
     - high
     - high
     - closed, as the logic keeps it
   * - hold
     - low
     - low
     - open, while the comparator strobes

With the mixer open the summing nodes have no DC path, so for the hold state's operating point the
bench holds each at its integrating level through an inductor that is open over the sweep; the trim
DAC's current would otherwise charge them to vdd. The integrator's rows read the worst of its
states, which is the hold state for both loops at every corner. The differential loop has no unity
crossing in reset, where the reset switches short it.

Every margin must be at least 55 deg. The figures come from `signoff sim signoff/macorel.toml
stability --samples 0` at each corner, with the squarer and ota_tia extracted, and from `signoff
run` of squarer.toml and ota_tia.toml, each with its own cell extracted. Every other cell is
simulated from its schematic. All ran on the sources of commit 159cf9e.

.. list-table::
   :header-rows: 1

   * - Loop
     - State
     - tt, deg
     - slow, deg
     - fast, deg
     - Extracted
   * - TIA differential
     - 
     - 92.8
     - 94.8
     - 106.0
     - squarer and ota_tia
   * - TIA differential
     - 
     - 95.8
     - 98.0
     - 107.6
     - squarer (squarer.toml)
   * - TIA differential
     - 
     - 92.9
     - 94.8
     - 106.1
     - ota_tia (ota_tia.toml)
   * - TIA common mode
     - 
     - 73.8
     - 66.6
     - 74.2
     - squarer and ota_tia
   * - TIA common mode
     - 
     - 73.7
     - 66.5
     - 74.2
     - ota_tia (ota_tia.toml)
   * - integrator differential
     - integrate
     - 67.8
     - 68.0
     - 68.4
     - squarer and ota_tia
   * - integrator differential
     - reset
     - no unity crossing
     - no unity crossing
     - no unity crossing
     - squarer and ota_tia
   * - integrator differential
     - hold
     - 61.1
     - 61.0
     - 61.9
     - squarer and ota_tia
   * - integrator common mode
     - integrate
     - 83.9
     - 93.8
     - 80.1
     - squarer and ota_tia
   * - integrator common mode
     - reset
     - 83.8
     - 93.0
     - 80.1
     - squarer and ota_tia
   * - integrator common mode
     - hold
     - 70.8
     - 79.0
     - 69.5
     - squarer and ota_tia

Crossings
---------

`make crossings` runs the stability, start-up and nominal calibration benches once at the crossings
of the specification's ranges, outside CI. The figures below are from its run at commit f3a3c60,
with the squarer and ota_tia extracted; every row is met and no run stopped. The four phase-margin
rows come from `signoff sim crossings/crossings.toml stability --samples 0` at each crossing on the
sources of 159cf9e, and the integrator's rows read the worst of its three states, which is the hold
state at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 1.08 V, -20 C, wcs passives
     - ff, 1.08 V, 85 C, bcs passives
     - ss, 1.08 V, -20 C, bcs passives
     - ff, 1.32 V, 85 C, wcs passives
   * - TIA differential phase margin, deg
     - 55
     - 94.8
     - 117.7
     - 95.9
     - 103.1
   * - TIA common-mode phase margin, deg
     - 55
     - 66.6
     - 69.1
     - 60.8
     - 79.8
   * - integrator differential phase margin, deg
     - 55
     - 61.0
     - 62.1
     - 62.6
     - 60.1
   * - integrator common-mode phase margin, deg
     - 55
     - 79.0
     - 72.2
     - 82.1
     - 71.0
   * - ramp end to settled bias and trim unit, us
     - 1.0
     - 0.42
     - 0.58
     - 0.34
     - 0.79
   * - residual offset after trim, matched devices
     - 15%
     - 5.20%
     - 5.73%
     - 6.29%
     - 4.35%
   * - residual after the supply move
     - 15%
     - 5.08%
     - 6.50%
     - 6.14%
     - 4.24%
   * - decision shift by the supply tone, matched devices
     - 20%
     - 1.01%
     - 0.90%
     - 1.04%
     - 0.78%
   * - reset release to cal_done, bit periods
     - 64
     - 22.14
     - 22.14
     - 22.14
     - 22.14
   * - integrated signal of the calibration bench's bit
     - 
     - 138.3 mV
     - 129.7 mV
     - 170.0 mV
     - 121.6 mV

Bit error rate
--------------

`make ber` runs the chain model with each corner's parameters from the model bench against input
levels of 3 to 12 mV rms, with Gaussian decision noise of the .noise estimate. The estimate is the
mean error probability over the 32 bit positions and signs of the test signal; from 3 to 5 mV the
noisy model also decided 512 bits at each level. The figures are from the run on the sources of
commit ce45bec, with the model bench's parameters of the same sources (doc/plots/model_ber.txt).

.. list-table::
   :header-rows: 1

   * - Level, mV rms
     - tt
     - slow
     - fast
   * - 3
     - 5.5e-3 (3 of 512 counted)
     - 2.8e-3 (2 of 512)
     - 1.5e-2 (7 of 512)
   * - 4
     - 8.6e-6 (0 of 512)
     - 9.5e-7 (0 of 512)
     - 1.3e-4 (0 of 512)
   * - 5
     - 2.9e-11 (0 of 512)
     - 6.5e-14 (0 of 512)
     - 2.6e-8 (0 of 512)
   * - 6
     - 2.3e-21
     - 2.8e-27
     - 5.5e-15

At 3 mV rms the rate is above 1e-3 at every corner, and from 4 mV rms it is below 1e-3.

.. image:: plots/model_ber.png

Calibration statistics
----------------------

`make calibration-statistics` runs control.sv around the chain model on 200 samples at each corner
with the input silent. Each sample draws the chain's offset with the spread of the mismatch
calibration runs and the trim unit current with the spread of 16 mismatch runs of the trim deck,
and every vote draws independent decision noise of the .noise estimate. The offset spread is still
a typed constant of measure/votes.py from older runs. The figures are from the run on the sources
of commit a57ebfa and its model bench (doc/plots/model_calibration.txt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - offset spread, mV rms, and trim unit spread
     - 110.3, 5.1%
     - 89.2, 6.1%
     - 111.5, 4.1%
   * - residual after trim, mean and standard deviation
     - 2.44%, 1.67%
     - 2.62%, 1.76%
     - 2.51%, 1.88%
   * - residual after trim, worst of 200
     - 6.70%
     - 7.31%
     - 8.96%
   * - samples over the 15% limit, or ending at code 0 or 63
     - 0
     - 0
     - 0
   * - reset release to cal_done, shortest and longest, bit periods
     - 15.12, 18.12
     - 15.12, 18.12
     - 15.12, 17.12

With noisy votes the early end takes up to three more bit periods than the 13 votes of a noiseless
run. No sample failed, which bounds the failure rate only near 1.5e-2; the 1e-4 that the vote counts
aim at rests on the Monte Carlo of the search in the design notes. The model's trim DAC is exactly
binary, so the DAC's own nonlinearity is not in these figures, and successive votes are drawn
independent where the noise bench puts their correlation near 0.1.

.. image:: plots/model_calibration.png

Logic
-----

control.sv runs through the kit's stock OpenROAD flow (`flow` bench, `make flow`) at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. On commit 5eb6d0b it
synthesises to 204 cells (3405 um2) on a 10827 um2 core, routes with no violation and meets timing
with 0.30 ns of slack at slow and 0.13 ns at fast, both on hold checks.

flow/control.sdc requires cmp_clk at its port within 2 ns of the falling clk edge that launches it,
and lets the decision arrive 7 ns after that edge, the sum of the 2 ns and the 5 ns limit of the
decision_resolution row. That row holds the worst time from the logic's cmp_clk, through its kit
buffer, the comparator and the decision's kit buffer, to the decision at the logic (resolution
bench). The logic reads the decision a whole clk, 25 ns, after that edge.

The resolution bench strobes the comparator from the integrator's level (vcm2 from the bias cell)
through the integrator's output impedance, 2.9 kohm and 0.21 pF a side, with the chain's wiring
estimates. The SR latch's state moves the trip point, so the bench finds it by bisection after a
held low and after a held high decision and times the decision that changes, from cmp_clk at the
logic to the buffered decision, both at half supply. The figures are from `signoff sim` of the
resolution bench on commit 5eb6d0b.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - integrator level vcm2, V
     - 0.449
     - 0.466
     - 0.452
   * - trip point after a held low and a held high decision, uV
     - -38.5, +38.1
     - -15.8, +15.8
     - -64.6, +63.5
   * - 1 mV past the trip point, rising and falling decision, ns
     - 1.08, 1.22
     - 2.45, 2.70
     - 0.71, 0.82
   * - 100 uV past the trip point, ns
     - 1.21, 1.36
     - 2.93, 3.18
     - 0.79, 0.90
   * - 10 uV past the trip point, ns
     - 1.35, 1.49
     - 3.40, 3.65
     - 0.86, 0.97

The logic bench (`logic` bench, `make logic`) checks calibration from offsets of either sign,
cal_done, framing after misframed bits of either value, bit_out and bit_valid against the sent
pattern, the control waveforms of every cycle and a reset in the middle of a search, around the
chain model without noise. It also forces every vote through the model's offset input: once with
every vote agreeing, once with every step split until its last vote, and in 24 calibrations whose
votes are drawn from a fixed seed, each wrong with a probability of 0.3 against a drawn code. There
the code must be the majority of each step's full count, and each step must end on the vote that
decides its majority. On commit 5eb6d0b the bench makes 1114 checks with no failure, and the
reset test starts every register unknown and leaves none unknown.

Supply current
--------------

The transistor benches run the logic in Verilator, so the supply current row holds the analog chain,
the bias and the logic's kit buffers, 1.12 mA at 1.2 V and 27 C. The stock flow estimates the
logic's power at 40 MHz with OpenSTA's default switching activity as 154 uW at its slow corner and
233 uW at its fast one (commit 5eb6d0b), at most 0.18 mA, so the whole IP draws at most 1.30 mA
against the 2 mA limit.

Layout
------

The squarer and ota_tia are drawn by Magic scripts in layout/, which `make layouts` runs. Both
pass the kit's DRC deck with no error and match their schematics in LVS; density and antenna rules
are not run. Each row of the squarer's quad ends in a dummy on its own diffusion, with gate, source
and drain on vss. The squarer's figures come from the sign-off run of squarer.toml at 159cf9e,
ota_tia's from the sign-off run of ce45bec.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Extracted wiring capacitance
     - Extracted devices, then joined for simulation
   * - squarer
     - 122.4 x 81.6 um
     - 9987.8 um2
     - 196 fF in 60 capacitors
     - 42, joined into 11 (the schematic's 11; the 4 dummies, all on vss, are dropped)
   * - ota_tia
     - 83.95 x 87.36 um
     - 7333.9 um2
     - 1566 fF in 198 capacitors
     - 674, joined into 33 (33 in the schematic)

.. image:: plots/layout_squarer.png

.. image:: plots/layout_ota_tia.png
