Design notes
============

Each note gives a failure met while building the chain, its cause and its fix. Runs are named as
in the datasheet.

Front end
---------

Loop gain stuck near 1.6
  The folded cascode of ota_tia passed only about 70% of the input pair's current to the output,
  because the fold node's 2 to 3 kohm was comparable to the cascode's 1/gm. An input pair of
  L = 0.3 um (lower gds) and 85 uA in the cascodes raised the loop gain to 2.1; no size sweep did
  better within 0.9 mA.

TIA loop gain and output below plan
  The 20 kohm integrator input in parallel with RF and the squarer leaves about 3.9 kohm on each
  TIA output, so the OTA's gain stays flat at gm x 3.9 kohm and the loop gain at 20 MHz is 1.5 to
  2.7 rather than 3. The 20 MHz output is 2.5 to 4 mV rather than the planned 6 to 12 mV. Reaching
  a loop gain of 3 takes about 1.7 mA in ota_tia, which the 2 mA supply limit does not allow. The
  integrator's capacitor was cut from 0.5 pF to 0.2 pF instead, so the integrated signal stays
  near 150 mV.

Output common mode off by 20 mV per 10 uA of imbalance
  A diode-loaded CMFB in ota_tia had a loop gain of only about 3. A mirror-loaded CMFB with a
  capacitor on cmc_out brought the common-mode loop gain to 75 to 190.

TIA common-mode phase margin 34 degrees
  The squarer's 8 pF of coupling capacitance against RG changes the input common-mode impedance
  near 1 MHz. 15 kohm in series with the CMFB capacitor adds a zero and gives 71 to 82 degrees.

Offset sigma 1.05 mV with an L = 0.15 um input pair
  The kit's length mismatch is 2 nm absolute, about 1.3% of current per device at that length.
  L = 0.3 um with W = 800 um gave 0.34 mV.

NMOS cascode of ota_tia in triode at fast
  A MOS level shift in the cascode replica raised the fold nodes to 0.18 V. A 16 kohm rppd in its
  place holds them at 0.15 to 0.165 V.

Integrator and mixer
--------------------

PMOS threshold jump above 16 um per finger
  A 32 um single-finger PMOS had a threshold 0.14 V higher than narrow fingers, which put the CMFB
  tail of ota_int in triode at slow and latched the output common mode at 0.49 V. Every PMOS finger
  is now 10 um or less.

Common-mode phase margin 41 degrees in reset
  Large controlled sinks put about 1.5 pF on cmc_out of ota_int. Splitting the sinks into fixed
  ones and small controlled ones gave 75 to 85 degrees.

DC gain of ota_int 47.6 dB at fast
  Two NMOS under a 0.40 V output need about 0.35 V at 85 C, so the cascode was in triode. Cascode
  L = 0.8 um, sinks L = 4 um and a retuned cascode diode gave 50 dB.

Mixer non-overlap 313 ps at slow
  nor3_1 rises through three series PMOS. nor3_2 gives 115 to 266 ps.

Trim DAC current pushed the summing nodes to vdd
  The trim DAC always sources about 63 unit currents into the two summing nodes, and with the mixer
  open nothing returned them. While reset was held the summing nodes charged to vdd and ota_int's
  output common mode fell to 44 mV (startup bench, first run). The logic now keeps the mixer closed
  through the reset cycle and while reset is held, when the integrator is shorted anyway, so RIN
  returns the current. Only the 25 ns hold cycle leaves the nodes open.

No loop in the stability bench's hold state
  The first run of the hold state, mixer open and reset released, read no unity crossing in either
  loop of ota_int: in the operating point the trim DAC's current charged the summing nodes to vdd
  and the outputs fell to 44 mV, as in the note above. In the circuit the hold lasts one clk cycle
  and the nodes keep their integrating level. The bench now holds each summing node at its
  integrating level through a 1 GH inductor, which a resistor of 1e15 ohm leaves out of the other
  states. At tt the hold state's outputs sit within 0.1 mV of the integrating ones, the integrating
  and reset margins read the same to 1e-5 deg, and a 1e12 H inductor gives the same hold margins.
  The measurement had dropped the hold state as a state without a loop and read the integrating
  margin; it now fails on any loop that stays below unity, except the differential one in reset,
  which the reset switches short.

Mixer kick at the strobe
  Opening the mixer kicks the integrator output by about 8 mV differential for about 3 ns, and the
  comparator strobed on the same edge. The strobe now comes from a falling-edge flip-flop, half a
  clk into the hold cycle.

Comparator and trim DAC
-----------------------

Comparator flipped its own 1 mV decisions
  A NOR SR latch sat directly on the latch nodes and loaded them according to its state. Kit
  inverters in front of a NAND SR latch cut the state-dependent offset to about 0.1 mV.

Common-mode kickback of 6.6 mV on the held node
  The input pair's channel charge and gate-source coupling kick the inputs as the tail node jumps.
  A 2.7 fF MIM capacitor from clock_bar to each input takes the charge back, leaving 2.7 mV.

Kickback cancellation fired too early
  A fast clock_bar fell before the tail rose and caused 60 to 80 mV pin spikes. The long-channel
  clock inverter now drives both the tail and the cancel capacitors.

Unit sources took most of the trim DAC's simulation
  The trim DAC drew bit k as 2^k unit PMOS of 1/4 um, which with the reference, the half unit and
  the switches made 80 of the chain's analog transistors, and PSP evaluations take most of a run's
  time. Each bit is now one device of 2^k fingers of 1 um (w = 2^k um, ng = 2^k, l = 4 um), so
  each finger keeps the unit's geometry, and the DAC holds 23 transistors. The kit's mismatch sigma
  goes as 1/sqrt(m w l), so such a device spreads as 2^k independent units. `make trim-spread`
  compares the two forms at tt on 30 fixed mismatch samples, with the drains held at the summing
  nodes' 0.30 V and both forms on one copy of the DAC's reference, fed with the 188.25 nA that the
  start-up bench reads at tt. The figures below are from the sources of commit f2a4108.

  .. list-table::
     :header-rows: 1

     * - Bit at tt, 30 samples
       - Mean, nA
       - Sigma, nA
       - Sigma over mean
     * - bit 3, 8 unit devices
       - 30.304
       - 0.420
       - 1.39%
     * - bit 3, one device of 8 fingers
       - 30.325
       - 0.357
       - 1.18%
     * - bit 5, 32 unit devices
       - 121.196
       - 0.865
       - 0.71%
     * - bit 5, one device of 32 fingers
       - 121.174
       - 1.013
       - 0.84%

  A sigma from 30 samples is itself uncertain by about 13%, and the forms differ by 15 to 17%, in
  opposite directions for the two bits. 300 samples of the same deck (`signoff sim` with
  `--samples 300`) read 1.280% against 1.275% for bit 3 and 0.797% against 0.810% for bit 5. Both
  forms carry the reference's own spread, which is common to them. Taking it as that of 50 units
  puts one unit's own spread at 3.4 to 3.5%. With the new drawing the stability and start-up
  benches at tt read phase margins within 0.01 deg of the unit drawing, the same 3.787 nA unit
  current and a settling time of 0.480 against 0.490 us. They took 19.7 and 69.6 s against 28.3 and
  87.2 s, run back to back on this machine while other work shared its cores.

Trim DAC ports reordered by a redraw
  xschem writes a subcircuit's ports in the order of the pin symbols in the schematic file. The
  first redrawn DAC placed iref, vdd and vss first, and every bench, which connects the DAC by
  position, would have fed its outputs from the reference. The schematic keeps its pins in the file
  in the order up, down, trim5 to trim0, half, iref, vdd and vss, as the .subckt line had them.

Trip point follows the held decision
  A first resolution deck strobed fixed inputs of 10 uV, each after an opposite decision, and
  timed them as inputs about 47 uV from the trip point. The state-dependent offset that the kit
  inverters leave moves the trip point with the decision that the SR latch holds, to -38 uV after
  a low decision and +38 uV after a high one at tt (16 uV at slow, 64 uV at fast), so that an
  input just below zero after a low decision reads high. The resolution bench now finds the trip
  point after each held decision by bisection and times its inputs from there.

Bias
----

Start-up device never released a weak-inversion core
  A core tried in weak inversion sits with vbn near 0.2 V, below the threshold of the start-up
  sense device, which then kept pulling vbp down and forced 60 uA. The strong-inversion core was
  kept; its vbn of 0.42 to 0.45 V turns the sense device fully on.

vg replica at the wrong channel level
  A replica source node made as I x R (following the constant-gm current) moved by 35% over the
  corners while the squarer's channel sits at a fixed share of vdd. The replica now sources into
  its own rppd divider from vdd, whose Thevenin level plus the 2 uA replica current lands on the
  channel level at every corner.

Trim unit current followed the supply
  The first trim reference set a share of vdd as the overdrive of a long NMOS, so the unit current
  went as vdd squared and a supply move after calibration scaled the trim. The reference now holds
  the gate-source voltage of a small NMOS (MTH) across a 133 kohm rppd (RTR), the poly of RIN, by a
  follower loop with its own start-up, and hands the current to the DAC through a PMOS copy with a
  weak-inversion cascode and a cascoded NMOS sink. The unit current moves by 0.2 to 0.5% across
  1.08 to 1.32 V at each corner.

Weak-inversion NMOS copies followed their drains
  A first cut split the follower's fingers between the loop and the DAC; the DAC current then moved
  2.6 to 4% over the supply range, because a lv NMOS of L = 4 um still changes 8 to 12% for a
  0.24 V drain move. The PMOS copy with a cascode and the cascoded sink replaced it.

Start-up pull-up leaked into the trim loop
  The loop's first start-up pull-up had its gate at vss, lifted trim_start to 0.35 V at high vdd
  and leaked 2% into the loop. The pull-up is now a weak mirror from the core's vbp.

Trim DAC units took 2.3 us to appear after power-up
  The DAC's mirror gate carries about 460 um2 of PMOS gate and was pulled down by 200 nA. A kick
  now senses the gate with 14 copies of a unit (MKS), compares them with two fingers of the
  reference's own sink, and pulls up to 1.4 uA from the gate through a thick-oxide NMOS until the
  units pass about 84% of their current. Thin-oxide kick devices leaked 55 nA at fast with their
  gate at 3 mV, so the pair is thick-oxide and one sink finger holds the kick gate at vss once it
  releases. A comparison current of another length moved the release point by 8 to 11% over the
  corners, so the sense devices have the unit's geometry. With 20 nA of sense current the kick
  released late and the units overshot to 130 to 200%; 14 sense units, a gain of 3 and 2 um
  mirror fingers give 0.48 to 0.77 us after the ramp's end.

Integrator output level followed the supply
  vcm2 came from the vdd divider at a third of vdd and moved 80 mV across the supply range. When
  the supply moved from 1.32 to 1.08 V after calibration at fast, the held offset of fast sample 4
  fell by about 14 mV, a tenth of the signal, and the residual after the move read 15.14% in the
  sign-off run of d7ff1ba. Runs of that sample at a fixed code, with the supply moved after 3.6 us
  and one reference at a time held on an ideal source, put the shift on vcm2: with vcm2 held it was
  under 2 mV, with vcm1 held it stayed at 14 mV. vcm2 now comes from a copy of the core current
  through 5 kohm of rppd into a copy of the core's diode M1, and moves 15 to 19 mV over the supply
  range. The diode alone gave 0.38 V at fast, and the nominal fast calibration run's integrated
  signal fell from 144 to 113 mV, as ota_int's outputs swing down towards its NMOS stack. The
  resistor's drop grows with the core current at hot and lifts vcm2 to 0.43 to 0.45 V at fast,
  0.44 to 0.46 V at tt and 0.47 to 0.48 V at slow; single calibration runs at fast then read
  143.6 mV nominal and 6.26% after the move for sample 4.

Layout
------

Generators clamp silently
  Magic's cap_cmim generator caps a side at 30 um and only prints a message, so a 52 um coupling
  capacitor came out 30 um. The squarer's script raises the generator's limit and turns any
  generator message on stderr into an error, and both scripts write their GDS only on their last
  line, so a failed step leaves no layout for make to pass on.

Resistors without their marker layers
  Magic writes rhigh and rppd without EXTBlock (111/0), and rhigh without nSD (7/0), so LVS found no
  resistors. The squarer's script adds both layers after writing the GDS, through KLayout's Python;
  ota_tia's writes the blocks into a small cell that Magic reads back with gds readonly.

Metal2 rules at the generators' edges
  Where l is 0.42 um or more and the gates are tied, the generator's source and drain Metal2 ends
  0.105 um from its gate bars (M2.b), and separate gate pads are under the 0.144 um2 minimum area
  (M2.d). The ota_tia script shortens the source and drain vias and lengthens the pads.

ib shorted to vdd
  Two Metal3 shapes of ota_tia overlapped the supply bus of the current-source rows; LVS reported
  the ports ib and vdd shorted, and the buses were moved apart.

Unequal coupling to the squarer's outputs
  In the first cut each output's riser ran beside its own side's input riser, giving 8.3 fF from
  outp to xp against 4.2 fF to xn. The output risers moved to the centre and the buses of each row
  were reordered, leaving every matched pair within 1 fF.

Dummies counted as devices
  signoff drops a dummy only when its gate, source and drain are on one net, so every dummy's gate
  is tied to its diffusion.

Dummies on the squarer's outputs
  Each dummy of the squarer shared its inner strip with the end finger of its row, so tying its gate
  to its diffusion put the whole dummy on outp or outn, where its gate and junction capacitance
  loaded the TIA's inputs. Each dummy now sits one pitch further out on its own diffusion, 0.21 um
  from the row (the minimum Activ space), with gate, source and drain on vss through the guard ring,
  and the joined netlist drops it. The TIA's differential margin on the extracted squarer moved from
  95.81 to 95.83 deg at tt.

Floating nets of the extractions
  The two floating nets of the squarer's extraction are the bodies of Rgate_p and Rgate_n. Magic
  gives a resistor's body a node of its own, which holds the body's wiring capacitance and no device
  terminal, and signoff ties it to ground through 1e15 ohm. ota_tia's extraction holds the same two
  for its rppd resistors. No layout change joins a body to a terminal, and the kit's resistor models
  already carry the body's capacitance to the substrate.

Extracted core three times slower
  Magic extracts one device per finger, so ota_tia came out as 674 devices against 33 and one AC
  run of the stability bench took 90 s against 16 s; the chain's transients would have tripled.
  The netlist that the chain simulates (make extracted) joins the fingers of each device again
  where model, width, length, gate, bulk and the pair of diffusion nets agree, drops dummies whose
  terminals are all on one net, and keeps every extracted capacitor. A first version wrote each
  device as ng fingers; PSP gives a device of ng fingers 12 to 19% less gate and drain capacitance
  than the same fingers apart, and the TIA's common-mode margin at slow read 75.0 degrees against
  65.9 from Magic's netlist. The joined device is now one finger with m copies and the fingers'
  mean junction areas, which gives the same 65.9 degrees. The kit scales the threshold mismatch
  with m, so a joined device draws the mismatch of the schematic's device.

Calibration noise and vote counts
---------------------------------

The transient benches are noiseless, so the search's decision noise comes from the noise bench, a
.noise run of the chain as the search sees it: squarer shorted, mixer held in one phase,
integrator integrating, trim DAC at 100000 with the half unit on, comparator idle. Three figures
are read from its output density. The first weights it by 4 sin^2(pi f T) with T = 450 ns, a
free-running ideal integrator. The integrator leaks with a time constant of 1.1 to 2.7 us and
starts each window from reset, so the second weights by |1 - x exp(-j 2 pi f T)|^2 with
x = exp(-T/tau). The mixer runs during calibration and chops the front end's flicker to 20 MHz,
so the third replaces the front end's density by its fold through the square wave. The comparator
is estimated from its integration phase as 4kT / ((gm/ID) C V) with gm/ID = 5.8 /V, C = 3.0 fF and
V = 0.48 V, read from a transient at tt, and added in quadrature; its latch and the reset switches
are not included. Shorting the squarer changes none of the figures, because its bridge is
balanced at zero signal.

.. list-table::
   :header-rows: 1

   * - Noise at the strobe, rms
     - tt
     - slow
     - fast
   * - 4 sin^2 window, mixer held, with the comparator
     - 5.49 mV
     - 4.28 mV
     - 7.05 mV
   * - reset window, front end chopped, with the comparator (design case)
     - 4.74 mV
     - 3.82 mV
     - 5.75 mV
   * - comparator estimate alone
     - 1.41 mV
     - 1.29 mV
     - 1.54 mV

The figures come from signoff sim of the noise bench at commit a604707, with squarer and ota_tia
extracted. The back end's flicker correlates adjacent votes by about 0.1.

make votes runs the logic's search as a Monte Carlo, 2e6 calibrations for each sign of a static
decision error, with seeded offsets and noise, and counts the calibrations that end above 15% of
the signal. Its inputs are the nominal calibration runs on the extracted core at commit f6067b1
(signal 147.9, 137.6 and 144.2 mV, step 14.09, 13.90 and 14.55 mV at tt, slow and fast), an offset
spread sized from the worst of 8 mismatch samples of run 3a0e99a, and a static error of 0.13 step,
the worst sample's excess over half a step in that run. The margins to the limit are 13.3, 11.9
and 12.4 mV, 2.8, 3.1 and 2.2 noise sigma.

The first chain's 11 votes (24'h331111) failed 3.2e-4 of calibrations at tt and 6.7e-3 at fast in
the first computation, with the held-mixer noise and the first step.
The trim step of the new reference was first 11.2 mV at tt, which left the offset spread at 9.6
steps rms and made offsets beyond the code range alone fail about 1e-3; the reference's resistor was
shortened by a sixth, which brought the step to 14.1 mV and the spread to 7.6 steps. A second
choice, made with a static error taken against the new step instead of the step of the run that
measured it, asked for 34 votes. The logic now takes VOTES = 24'h333335, three votes for each step
but five for the last, 20 in all: 1.3e-5, 5e-7 and 7.1e-5 of calibrations fail at tt, slow and fast
(counting uncertainty 0.3e-5, 0.5e-6 and 0.6e-5), of which 1.3e-5 and 1.9e-5 at tt and fast end
at the range's end. With the held-mixer noise and independent votes the same pattern fails
2.9e-4 at fast, so that figure, which counts the front end's flicker unchopped, would ask for more
votes. Each step now ends on its first majority, which keeps these rates, since the decisions are
those of the full count, and shortens the calibration (datasheet, operation).

Logic
-----

Votes pushed into the wrong step
  Once a step could end on its first majority, the logic bench's pushed votes, placed by their
  count from the first search strobe, fell into the next step whenever a step ended early. The
  bench now follows the logic from step to step and takes a step as ended once trim or half moves.

Chain model
-----------

Own row on a model figure
  The first own row held the worst bit at 5 mV rms against 3.1 sigma of the decision noise, with a
  planted slip in the integrating capacitors. The slip moved the figure by about 1%, because the
  decision noise at the strobe scales with the integrating capacitance as the signal does. The row
  now holds the integrated signal at 10 mV rms against ten trim steps, which a slip that raises RIN
  moves by nearly half, and the planted slip narrows the integrator's input resistors.

Simulation
----------

Silent logic in the cosimulation
  ngspice's d_cosim maps the first node of a vector to its most significant bit. The decks list
  both vectors most significant bit first.

Asynchronous reset never applied
  Verilator applies an asynchronous reset only on an edge, so a reset input that starts low leaves
  every register at zero. With the supply ramping from zero the input buffers cannot pass a short
  high pulse, so the logic library is built with --x-initial-edge, which makes the first low
  reset an edge as an event-driven simulator would.

Search decisions read late
  In tt sample 6 of the sign-off run of acea2f0 the comparator sat near its trip point for about
  13 ns and resolved after the logic had registered the vote, so the measurement, which read the
  comparator 20 ns after the strobe, found a search that no decision explains. The measurement now
  reads each step's decision from the code the logic sets after it, and refuses a step whose votes
  all read alike at the comparator but which the logic decided the other way.

  The logic now reads the decision on the falling clk edge a whole clk after the strobe, 12.5 ns
  later than before. The resolution bench, the comparator alone between the logic's kit buffers,
  resolves in at most 3.65 ns at slow at 10 uV past the trip point, and each decade closer to it
  adds 0.13 ns at tt, 0.48 ns at slow and 0.08 ns at fast, so no input that the chain can hold
  explains 13 ns. What held the comparator in that run was not traced.

Resolution deck under the default tolerances
  With reltol = 1e-4 a node at 0.45 V may carry 45 uV of error, more than the 10 uV inputs of the
  resolution bench. At tt, runs of the first deck with a step limit of 10 ps throughout and with
  10 ps steps only after each strobe read the 10 uV decision 0.18 ns apart. With reltol = 1e-6
  and vntol = 1e-9 the times agree within 1 ps for step limits of 50 ps and 1 ns, and the bench
  uses those tolerances.

Time step during the 2.44 GHz signal
  A PWL source with 450,000 points took 6.5 minutes on a bare RC, because ngspice searches its
  points linearly; the XSPICE filesource reads the same file in a second. Breakpoints every 10 ps
  from a pulse source forced about four time points per 10 ps (22 minutes for 1.5 us of the
  analog chain). With reltol = 1e-4 and the default chgtol, ngspice's own truncation-error control
  matched that 10 ps reference within 1% of the integrated signal at a thirtieth of the time;
  reltol = 1e-3 was 25% off, and a chgtol of 1e-13 or more was 40% off.
  That 1% holds for the integrated signal of the chain, not for every node. The model bench's
  front-end block deck, two tones into the squarer and the loaded TIA, read the TIA's 20 MHz output
  at 2.81 mV with the steps left to reltol = 1e-4 against 2.99 mV with 10 ps steps, 6% low, and the
  deck now holds its steps to 25 ps (2.97 mV). The chain model read 2.5 to 6% above the two
  transistor bits of the model bench, which ran with the chain's setting.

Signal bit 4% low under gear at trtol 7
  At trtol 7, which the clocked benches restore (trtol forced to 1, below), the calibration
  bench's signal bit read 146.98 mV at tt against 152.86 mV in a run at reltol 1e-5 and trtol 1
  throughout, and the same kind of run with the trapezoidal rule read 153.82 mV. The likely cause
  is gear's differentiation, which loses amplitude of the carrier's capacitive currents at the
  steps of about 55 ps it takes there, eight a carrier period, where the trapezoidal rule loses
  phase but hardly amplitude, and the squarer's product is nearly blind to a phase error common to
  the reference and its copy. The 2.44 GHz
  phases now run on the trapezoidal rule (the comparison is under run time); the model bench's
  transistor bits, with the same setting as the calibration's signal bit, read 165.0 and
  -145.27 mV at tt on commit a817c01 against the model's 164.5 and -145.27 mV, 0.30% apart where
  they had been 2.5%.

Time step too small at a comparator decision
  Calibration runs of the first chain stopped now and then with "timestep too small" a fraction of
  a nanosecond after a strobe, at trtol = 7 and, more rarely, at trtol = 1 (supply tt sample 7 at
  11.4643 us). The old failing decks ran through on today's netlist, so the cases were reduced anew,
  each to the deck of one run that stops within seconds to minutes:

  - the power bench with a sine clock in place of the pulse source, at 125.17 ns, and a variant at
    2.225 us, both at a clock edge;
  - calibration fast sample 4 of a whole sign-off run at 5.56407 us, 1.5 ns after a strobe, with the
    latch nodes half regenerated after accepted steps of about 60 ps;
  - calibration tt sample 1 of the next whole run at 7.56451 us, 2 ns after a strobe.

  No stop is a Newton failure on a node: none names a trouble node ("cause unrecorded"), the step
  ends at the same minimum each time, and itl4 = 100 or 200 leaves the stop where it was. Every stop
  needs the cosimulated logic: with the control's outputs on fixed sources, with XSPICE gates in its
  place, or with d_cosim declared reversible the first deck runs through. Any change that moves the
  trajectory (method = trap, gmin, rshunt, another trtol) moves or removes a stop, so single passes
  prove little; each fix was kept only if every stopping deck then ran through at trtol = 7.

  Two limits each cleared some of the decks. Holding every analog step under 0.9 ns, inside the
  logic's 1 ns output delay, keeps d_cosim on its direct output path; its source shows that it
  otherwise cuts a pending step back to a temporary breakpoint. Lifting XSPICE's step limit on the
  analog inputs of its code models, here the logic's input bridges (convstep = convabsstep = 10),
  lets Newton move those inputs freely; the bridges only compare them with thresholds, and every
  node is still held to reltol and abstol. The step limit alone cleared the clock-edge decks, but a
  whole sign-off run then stopped in fast sample 4. The lifted input limit alone cleared all three
  earlier decks, but the next whole run stopped in tt samples 1 and 2. With both, all the decks run
  through, and the benches now use both. The step limit costs about 30% of the clocked phases'
  time. How either limit lets the step collapse was not traced inside ngspice, so the fix rests on
  the reduced decks and on every run of a whole sign-off run ending.

  With both limits the sign-off run of d7ff1ba still stopped once, in the nominal fast calibration
  at 15.5647 us, while the supply moved, and its deck stops at the same time on this machine. The
  last step, 1.125e-21 s, is an eighth of delmin (1e-11 of the step limit), so the step was cut by
  eight after each failed Newton solve down to delmin. A second transient started in the same
  ngspice session after the stop kept the cosimulated logic in the state it had reached, and its
  search began from code 000000, so a bench cannot retry on its own.

  A resume after a stop does the same: it starts the transient again from zero while the logic
  keeps its time, and a run that stopped in its first phase went on for up to two more whole
  transients. The calibration and chain benches now resume only when the phase before reached its
  end, so a stopped run ends at once and its measurement fails.

  The sign-off run of dd2d3e2, after vcm2 moved up to 0.43 to 0.48 V, stopped five of its 27
  calibration runs (tt sample 6, slow samples 3, 6 and 7, fast sample 5), each 2 to 3.5 ns after
  a strobe in the search or the verify bit, against one of 27 in the run of d7ff1ba. The
  comparator's inputs sit at vcm2, so its regeneration near the trip point may be slower there;
  this was not measured.

  The deck of slow sample 7 from the sign-off run of ce45bec stops alone at 7.06481 us in about
  6 minutes. Saving every node from 7.0638 us shows no digital activity at the stop: the strobe rose
  1 ns earlier and the last accepted step of 206 ps carried latch_p from 0.14 to 0.41 V while the
  latch regenerated on a 44 mV input. Pauses, option changes, KLU against Sparse and itl4 from 3 to
  200 either left the stop in place or moved the trajectory, so they told nothing of the cause.

  The cause was found by running the deck with ngspice's debug output and with the floating-point
  invalid-operation trap enabled (a preloaded constructor calling feenableexcept under gdb, outside
  the project). The debug output reports node vdd_package as NaN in every Newton iterate from the
  first failing step on. The trap stops inside PSP's evaluation of the pmos in the middle of the
  stack of x_gate_b, a kit NOR3 in the mixer, taking the square root of -7.8e-10. The Newton
  iterate handed to that evaluation, read from ngspice's solution vector at the trap, holds node
  voltages from 1e5 to 5e8 V for a trial step of 301 ps from 7.064807 us. The chain of events is:

  - the truncation control lets the step grow to 200 to 300 ps while the latch regenerates, most
    likely because the latch nodes carry less charge than chgtol (1e-14 C), so their charge error
    hardly limits it;
  - across such a step the Newton iterate diverges, and PSP, compiled through OSDI without voltage
    limiting, returns NaN at those voltages;
  - ngspice starts the retry of a rejected step from the last Newton iterate, which the OSDI devices
    evaluate as they find it, so every shorter retry is NaN as well, down to delmin.

  A near-metastable decision, which the calibration makes often near the null, is what keeps the
  latch regenerating long enough for the step to grow. The fix holds the step under 100 ps for the
  first 5 ns of each strobe: in the chain's netlist, XSPICE gates clocked by the logic's strobe
  drive a bridge whose output ramps every 100 ps, and each ramp is a breakpoint. That adds about 9%
  of time points to the tt calibration run (76416 against 70188), against 60% and 140% more
  time points to the same point of the slow sample 7 deck for chgtol = 1e-15 and 1e-16, which hold
  every node of the chain. The deck of slow sample 7 runs through with the hold,
  and in the tt calibration deck the longest step in the 5 ns after a strobe fell from 900 ps to
  53 ps while the run took 4% longer (800 s against 766 s, run side by side). In the sign-off run
  of 1dee3ba, the first with the hold, every run ended: 27 calibration runs, 3 chain runs and the
  rest. Whether the stop of the start-up ramp below had the same NaN cause was not checked.

Start-up ramp stopped at slow
  After vcm2 moved to the diode copy, the start-up bench's 100 us ramp stopped at slow with a time
  step too small at 44.6 us, near 0.48 V of supply, naming vdd_package, in the sign-off run of
  dd2d3e2. The deck stopped at the same point in 25 s on its own, and ran through with the old
  bias, without vcm2's resistor or without its capacitor. With steps held under 20 ns the ramp runs
  through at all three corners, and the figures read from the 1 us ramp are unchanged.

  After the leaf schematics were redrawn, which reorders the netlists' lines, the sign-off run of
  ce45bec stopped the same ramp at slow at 57.2 us, near 0.62 V of supply, again naming
  vdd_package. With steps held under 10 ns the ramp runs through at tt, slow and fast (decks of
  that run, about 2 minutes each), and the figures read from the 1 us ramp are again unchanged. The
  step limit moves the trajectory; it is not a fix of the cause, which is the untraced stop
  described above.

trtol forced to 1
  ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, which doubled the time
  points of the cosimulated benches. `set xtrtol=7` restores the default.

Supply tone steps in the integration window
  The supply tone file first changed phase at the bit boundaries, where its value jumps by up to
  20 mV and the package rings for a few nanoseconds inside the next bit's integration. Each phase now
  starts with the reset cycle before its bit, so every jump falls while the integrator is shorted
  and every bit integrates one phase whole.

Run time
--------

Where the time goes
  One calibration run and one chain run at tt, nominal devices, were profiled phase by phase on
  the netlists of commit f76f700 (the cells of 1dee3ba). Each deck stopped at its phase ends and
  printed ngspice's own counters (`rusage all`), and `perf record` sampled the process at 200 Hz
  with the phase ends marked in wall time. The runs shared the machine with up to 15 other
  processes, so their CPU seconds read high, the chain's most, and the counters, which do not
  depend on the load, are the better measure.

  .. list-table::
     :header-rows: 1

     * - Phase
       - Simulated us
       - CPU s
       - Time points per us
       - Newton iterations per point
       - Rejected points
     * - calibration: ramp and wait
       - 2.10
       - 80
       - 3858
       - 3.27
       - 12.6%
     * - calibration: search, 20 votes
       - 10.00
       - 463
       - 4967
       - 3.26
       - 14.0%
     * - calibration: verify bit
       - 0.50
       - 24
       - 5116
       - 3.25
       - 15.4%
     * - calibration: tone bits
       - 1.95
       - 97
       - 5002
       - 3.41
       - 15.5%
     * - calibration: signal bit, 2.44 GHz
       - 0.53
       - 148
       - 26789
       - 3.29
       - 31.8%
     * - calibration: supply move
       - 1.02
       - 56
       - 5072
       - 3.33
       - 15.9%
     * - calibration: quiet bit at the moved supply
       - 0.52
       - 26
       - 4908
       - 3.34
       - 14.2%
     * - chain: wait and search
       - 11.45
       - 632
       - 5024
       - 3.35
       - 14.9%
     * - chain: 2.44 GHz bits
       - 4.57
       - 2241
       - 26947
       - 3.34
       - 33.2%

  Device evaluation takes 90% of the analysis time by ngspice's counters (load time), the sparse
  factor and solve 5.5 and 1.3%, and the truncation control 2%. The profiler's samples split the
  calibration run as follows, nearly alike in every phase: PSP's compiled model and the libm calls
  it makes 78.8%, ngspice itself (the loads of its own resistors and capacitors, the matrix, the
  OSDI glue) 18.6%, the rppd resistors' r3_cmc model 0.7%, the XSPICE bridges, gates and file
  sources 0.2%, the cosimulated logic 0.04%, and the C library and OpenMP runtime 1.6%. PSP costs
  the same for every instance, so its share splits by the instance count of the 336 MOS of the
  calibration deck: the analog cells' own 198 devices (trim DAC 80, bias 33, ota_tia 30, ota_int
  29, comparator 13, squarer 7, mixer switches 4, integrator reset 2) take 46.5% of the run, and
  the kit standard cells' 138 (the logic's buffers and the bench's drivers 88, the mixer's driver
  24, the trim DAC's inverters 14, the comparator's 12) 32.4%. The trim DAC's unit sources alone
  took 18.8%.

  A clocked microsecond holds about 5000 time points, 107 for each clk period: about 20 through
  each clk edge, where the kit cells switch in tens of picoseconds, 23 through the logic's output
  edges 1 ns after a rising edge, and about 24 at the 0.9 ns step limit between the edges. A
  2.44 GHz microsecond holds 27,000, a third of them rejected.

Cuts
  A search step ends on its first majority, so in a noiseless run the calibration takes 13 votes
  instead of 20 and ends 3.5 us sooner, at 15.14 bit periods from the release; the calibration
  bench keeps one spare quiet bit before the tone for a step that needs a third vote, and the
  chain starts its signal 0.7 us after cal_done. Each trim DAC bit is one device of 2^k unit
  fingers, which took the DAC from 80 transistors to 23 and the deck from 336 MOS to 279; the
  start-up bench at tt went from 87.2 to 69.6 s and the stability bench from 28.3 to 19.7 s, run
  back to back. The supply move takes one bit period instead of two. The calibration bench now
  simulates 13.12 us instead of 16.62, the chain 13.02 instead of 16.02. In the sign-off run of
  a57ebfa every one of the 27 calibration runs took 13 votes.

Step settings against a tight reference
  The calibration deck of commit a817c01 ran at tt with nominal devices once at tight settings
  (reltol 1e-5 and trtol 1 in the signal bit, reltol 1e-4 and trtol 1 elsewhere) and once for
  each candidate setting of the signal bit, the clocked phases at reltol 1e-3 and trtol 7. The
  held voltages of the clocked phases agree with the reference within 0.01% of the signal in
  every run (residual 4.74% of 152.86 mV against 4.74% of 152.90 mV in the chosen setting, tone
  shift 0.984 against 0.983%). The signal differs:

  .. list-table::
     :header-rows: 1

     * - Signal bit setting
       - Newton iterations in the signal bit
       - Integrated signal
       - Against the reference
     * - gear, reltol 1e-5, trtol 1 (reference)
       - 169,051
       - 152.86 mV
       - 
     * - gear, reltol 1e-4, trtol 7 (before)
       - 47,382
       - 146.98 mV
       - -3.8%
     * - gear, reltol 1e-4, trtol 1
       - 89,394
       - 149.34 mV
       - -2.3%
     * - gear, reltol 3e-5, trtol 1
       - 124,483
       - 151.81 mV
       - -0.7%
     * - gear, reltol 1e-4, trtol 7, chgtol 1e-16
       - 153,527
       - 149.55 mV
       - -2.2%
     * - gear, reltol 1e-3, trtol 7
       - 12,125
       - 136.30 mV
       - -10.8%
     * - trapezoidal, reltol 1e-3, trtol 7 (the chain's bits)
       - 9,165
       - 149.30 mV
       - -2.3%
     * - trapezoidal, reltol 3e-4, trtol 7
       - 15,676
       - 150.14 mV
       - -1.8%
     * - trapezoidal, reltol 1e-4, trtol 7
       - 32,131
       - 159.37 mV
       - +4.3%
     * - trapezoidal, reltol 3e-5, trtol 7
       - 53,765
       - 156.01 mV
       - +2.1%
     * - trapezoidal, reltol 1e-4, trtol 1 (chosen)
       - 67,752
       - 152.90 mV
       - +0.0%
     * - trapezoidal, reltol 3e-5, trtol 1
       - 94,482
       - 153.31 mV
       - +0.3%
     * - trapezoidal, reltol 1e-5, trtol 1
       - 127,711
       - 153.82 mV
       - +0.6%

  A run at reltol 1e-6 stopped with a time step too small in the signal bit and is not listed.
  The chosen setting costs 43% more iterations in the signal bit than the old one and is the
  cheapest within 1%. The chain's bits need only their sign, and the trapezoidal rule at
  reltol 1e-3 gives them with a fifth of the old iterations; the chain no longer prints an
  integrated signal. Candidates for the clocked phases, on the deck of commit c635ef0 with the
  old timeline, each held the residual and the tone shift within 0.01 mV of that deck's run at
  the bench's setting (their signal bits, still under gear at trtol 7, scattered by 1.3% as the
  trajectory moved that setting's error) and saved little: a step limit of 2.5 ns instead of 0.9 ns 4.5% of the clocked
  phases' Newton iterations, a sine clock source in place of the pulse 3.6%, abstol 1e-11 1.0%,
  vntol 1e-5 0.7%, and KLU none in iterations and about 1% in time. None was taken: the step limit
  is one of the two that keep the clocked runs from stopping (time step too small, above), and the
  others are within the scatter of the time measurement.

Runs of the sign-off run of a57ebfa
  `.ci/run` on a clean clone of commit a57ebfa with an empty HOME, 8 cores: 3515 s wall
  (58.6 minutes), CPU sum 25398 s (7.05 CPU hours), every run ended and every row was met. A run's
  time runs from its deck's start to its last file while the other runs share the cores, and each
  run is one ngspice thread, so it is close to its CPU time.

  .. list-table::
     :header-rows: 1

     * - Run
       - Count
       - Each, s
       - Sum, s
     * - calibration
       - 27
       - 701 to 836, median 783
       - 20757
     * - chain
       - 3
       - 705 to 752
       - 2168
     * - model (block decks, .noise and two transistor bits)
       - 3
       - 271 to 278
       - 827
     * - start-up
       - 3
       - 69 to 73
       - 212
     * - power
       - 1
       - 111
       - 111
     * - model_margin
       - 3
       - 27 to 32
       - 89
     * - stability under macorel.toml, squarer.toml, ota_tia.toml
       - 9
       - 20 to 24, 22 to 24, 75 to 115
       - 409
     * - resolution
       - 3
       - 15 to 20
       - 51
     * - logic, flow
       - 2
       - 58, 153
       - 211

  The planted faults' reruns and the builds make up the rest of the CPU sum. The calibration runs
  take 82% of it. Eight runs at once cost each more than fewer do:
  the nominal tt calibration of the same deck took 542 s beside two other runs and 783 s (median of
  its corner's nine) in the sign-off run.

  Computed from Newton iterations at the 2.93 ms an iteration that the calibration runs took in
  that run: a clocked microsecond costs 46 s (15,900 iterations), a microsecond of the signal bit
  under the trapezoidal rule at trtol 1 375 s (128,000), and one of the chain's bits at reltol 1e-3
  51 s (17,300).

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - Clocked us each
       - 2.44 GHz us each
       - CPU hours
     * - calibration
       - 27
       - 12.59
       - 0.53
       - 5.9
     * - chain
       - 3
       - 8.45
       - 4.57
       - 0.5
     * - the rest, measured
       - 
       - 
       - 
       - 0.7

  The budget of 4 CPU hours would need the calibration runs at about 360 s each, under half of
  what 13 votes, four tone phases, the signal bit and the supply move cost at these rates, so
  signoff/pending keeps the row ci-time-two-cores. The sign-off run of 1dee3ba, before these cuts,
  took 5593 s wall and 10.51 CPU hours.
