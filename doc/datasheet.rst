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
     - 63 unit PMOS of 1/4 um plus a half unit, unit current iref / 50 (about 3.8 nA at tt)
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

Layout
------

The squarer and ota_tia are drawn by Magic scripts in layout/, which `make layouts` runs. Both
pass the kit's DRC deck with no error and match their schematics in LVS; density and antenna rules
are not run. The figures come from the sign-off run of dd2d3e2.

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
     - 195 fF in 60 capacitors
     - 42, joined into 13 (the 11 of the schematic and 2 dummies tied to the outputs)
   * - ota_tia
     - 83.95 x 87.36 um
     - 7333.9 um2
     - 1566 fF in 198 capacitors
     - 674, joined into 33 (33 in the schematic)

.. image:: plots/layout_squarer.png

.. image:: plots/layout_ota_tia.png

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
     - one-clk pulse when bit_out is updated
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
     - integrator reset; the logic registers the decision at the start of the cycle

The mixer stays closed during the reset cycle, and while reset is held, because it is the only
return for the trim DAC's common-mode current into the summing nodes.

Framing. The sync input is sampled on the rising clk edge one cycle before a bit boundary. A high
sample loads cycle 19, so the integrator is reset whatever the previous framing held, and cycle 0
starts on the next rising edge. A link controller therefore launches sync from a flip-flop on the
rising edge two cycles before the boundary. Without sync the framing runs from the synchronised
reset release. A transmitted 1 gives a positive 20 MHz product in cycle 0.

Calibration. rst_n must stay low until the supply ramp has ended; it may rise at the ramp's end.
After the synchronised release the logic holds the input short (cal) on and waits 2 bit periods for
the bias and the trim DAC's unit current to settle, then runs six SAR steps from the offset-binary
code 100000 with the half-unit source on. Each step integrates the shorted input once for each of
its votes and keeps or clears its bit by majority. The vote counts are the parameter VOTES of the
logic:

.. list-table::
   :header-rows: 1

   * - Step decides
     - trim[5]
     - trim[4]
     - trim[3]
     - trim[2]
     - trim[1]
     - trim[0]
   * - Votes
     - 3
     - 3
     - 3
     - 3
     - 3
     - 5

They are set from the decision noise for a calibration failure rate under 1e-4 (design notes,
calibration noise and vote counts). The half unit is then switched off, which moves the code by
half a step, and cal falls and cal_done rises at the next bit boundary, 22 bit periods and a few
clk cycles after the release. The search assumes a quiet antenna or a shorted input.

Supply after calibration. The trim unit current is a threshold voltage over an rppd resistor and
moves by under 0.5% across the whole supply range, and the integrator's output level moves by 15 to
19 mV, so the supply may drift anywhere within 1.08 to 1.32 V after calibration; the residual after
a move to the far end of the range is a row of the results.

Results
-------

Every figure here is from the sign-off run of commit dd2d3e2 (`.ci/run` on a clean clone), with
transistors throughout: the squarer and ota_tia from their extracted layouts, every other cell from
its schematic. signoff labels these rows "schematic" because most cells of the benches are not
drawn. Five of the 24 mismatch calibration runs stopped in ngspice a few nanoseconds after a strobe
(tt sample 6, slow samples 3, 6 and 7, fast sample 5), so the sample rows count the samples that
ran, given in brackets, and stay open in signoff/pending. The start-up bench stopped at slow in
its 100 us ramp; figures marked (*) come from the same deck rerun alone with steps under 20 ns,
which the bench now uses.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - decisions of 10111001 after a misframed 0 and sync, wrong bits
     - 0
     - 0
     - 0
     - 0
   * - integrated signal of a bit, chain bench
     - 
     - 161.2 mV
     - 150.0 mV
     - 151.9 mV
   * - integrator reset leftover, chain bench
     - 
     - 0.005 mV
     - 0.054 mV
     - 0.003 mV
   * - residual offset after trim, worst of the mismatch samples that ran
     - 15%
     - 7.23% (7)
     - 6.51% (5)
     - 6.75% (7)
   * - residual offset after trim, matched devices
     - 
     - 5.00%
     - 5.20%
     - 5.37%
   * - residual after the supply moved to the far end of its range, worst of the samples that ran (own row)
     - 15%
     - 6.66%
     - 7.46%
     - 7.99%
   * - offset before trim, largest of the samples that ran (stretch row)
     - none
     - 122%
     - 57.3%
     - 116%
   * - integrated signal of the calibration bench's bit, matched devices
     - 
     - 146.2 mV
     - 138.3 mV
     - 143.6 mV
   * - reset release to cal_done, bit periods
     - 64
     - 22.14
     - 22.14
     - 22.14
   * - decision shift by a 20 mV, 20 MHz supply tone, worst phase, worst of the samples that ran
     - 20%
     - 11.63%
     - 8.58%
     - 8.99%
   * - the same, matched devices
     - 
     - 1.04%
     - 1.01%
     - 1.07%
   * - TIA differential phase margin
     - 55 deg
     - 92.8
     - 94.8
     - 106.0
   * - TIA common-mode phase margin
     - 55 deg
     - 73.8
     - 66.6
     - 74.2
   * - integrator differential phase margin, worse state
     - 55 deg
     - 67.8
     - 68.0
     - 68.4
   * - integrator common-mode phase margin, worse state
     - 55 deg
     - 83.8
     - 93.0
     - 80.1
   * - settling after a 1 us supply ramp, bias, one trim unit and both OTA levels
     - 10 us (1.0 us own row)
     - 0.49 us
     - 0.42 us (*)
     - 0.60 us
   * - trim unit current after the ramp
     - 
     - 3.79 nA
     - 4.00 nA (*)
     - 3.64 nA
   * - vcm1 and vg after the ramp
     - 
     - 0.299 V, 0.767 V
     - 0.270 V, 0.800 V (*)
     - 0.329 V, 0.734 V
   * - supply current at 1.2 V, 27 C
     - 2 mA
     - 1.12 mA
     - 
     - 

The chain model, the logic bench and the flow rows are not built, and signoff/pending lists them
with every other open item. The plots are drawn by `make plots` from that run's folders.

.. image:: plots/chain_tt.png

.. image:: plots/stability_tt.png

Crossings
---------

`make crossings` runs the stability, start-up and nominal calibration benches once at the crossings
of the specification's ranges, outside CI. The figures below are from its run at commit f3a3c60,
with the squarer and ota_tia extracted; every row is met and no run stopped.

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
     - 103.0
   * - TIA common-mode phase margin, deg
     - 55
     - 66.6
     - 69.1
     - 60.8
     - 79.8
   * - integrator differential phase margin, deg
     - 55
     - 68.0
     - 69.2
     - 70.0
     - 66.3
   * - integrator common-mode phase margin, deg
     - 55
     - 93.0
     - 83.1
     - 93.0
     - 83.1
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
