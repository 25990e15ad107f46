# Macorel

Macorel is the correlator baseband of a 2.4 GHz noise-modulation wake-up and data receiver in IHP
SG13G2. The received signal carries a band-limited noise reference and a copy of it shifted by
20 MHz whose sign is the bit. A triode squarer multiplies the two into a 20 MHz tone, a
transimpedance amplifier (TIA) turns its current into a voltage, a passive four-switch mixer driven
by a 20 MHz square wave folds the tone to DC, and an active-RC integrate-and-dump stage with a
StrongARM comparator decides each 500 ns bit. After reset a successive-approximation search in the
control logic nulls the chain's offset through a 6-bit current trim DAC.

```
 rfp,rfn ──► squarer ──► tia ──► RIN ──► mixer ──► integrator ──► comparator ──► control ──► bit_out
  2×50 Ω     (cal short)  (ota_tia)        ▲ lo,en    ▲ trim_dac    ▲ cmp_clk      │        bit_valid
                                           └──────────┴─────────────┴─────────────┘        cal_done
 bias: constant-gm currents, vcm1, vcm2, squarer gate bias vg, trim reference
 clk 40 MHz, rst_n, sync
```

## Results

Every figure below is from the sign-off run of commit a57ebfa (`.ci/run` on a clean clone, 8
cores), in which every run ended and every configuration ended SIGNOFF PASS. Transistor rows run
the squarer and ota_tia from their extracted layouts and every other cell from its schematic;
signoff labels them "schematic" because most of the cells are not drawn. Sample rows give the worst
of the 8 mismatch samples at each corner. The full table, with each row's view, is in
doc/datasheet.rst.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| decisions_typical, wrong bits of 10111001 | 0 | 0 | | | met |
| decisions, wrong bits of 10111001 | 0 | 0 | 0 | 0 | met |
| residual_offset, worst of 8 samples | 15% | 7.27% | 6.21% | 5.85% | met |
| residual_after_supply_move (own row), worst of 8 samples | 15% | 7.46% | 10.98% | 12.28% | met |
| untrimmed_offset, largest of 8 samples (stretch) | none | 135.1% | 128.7% | 137.4% | reported |
| calibration_time, bit periods | 64 | 15.14 | 15.14 | 15.14 | met |
| supply_tone, worst of 8 samples | 20% | 8.59% | 10.55% | 6.01% | met |
| tia_pm_differential, deg | 55 | 92.8 | 94.8 | 106.0 | met |
| tia_pm_common_mode, deg | 55 | 73.8 | 66.6 | 74.2 | met |
| int_pm_differential, worst of three states, deg | 55 | 61.1 | 61.0 | 61.9 | met |
| int_pm_common_mode, worst of three states, deg | 55 | 70.8 | 79.0 | 69.5 | met |
| startup, us | 10 | 0.48 | 0.45 | 0.56 | met |
| startup_before_search (own row), us | 1.0 | 0.48 | 0.45 | 0.56 | met |
| supply_current, mA | 2 | 1.12 | | | met |
| decision_resolution (own row), ns | 5 | 1.49 | 3.65 | 0.97 | met |
| model_agreement (model against transistors) | 10% | 0.30% | 0.94% | 3.11% | met |
| ber_5mv (model, stretch) | 1e-3 | 2.9e-11 | 6.5e-14 | 2.6e-8 | reported |
| signal_over_trim_step (model, own row), steps | 10 | 11.93 | 11.18 | 11.94 | met |
| logic_bench, failed checks | 0 | 0 | | | met |
| logic_reset, outputs unknown | 0 | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| flow_slack_slow and flow_slack_fast, ns | 0 | | 0.30 | 0.13 | met |
| squarer and ota_tia: DRC, LVS | 0 errors, match | pass | | | met |

## Tools

`signoff` is required: it runs the project's benches at the corners and judges each figure against
the specification's limits. Only its last line, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means
that everything that failed is on the pending list. Besides it the flow uses ngspice 45 with the
IHP SG13G2 models under `$PDK_ROOT`, xschem, Magic and KLayout for the drawn cells, Verilator
(through ngspice's `vlnggen`), Icarus Verilog 13 for the chain model and the logic's benches,
OpenROAD-flow-scripts in `$FLOW_HOME` (Yosys and OpenROAD) for the logic's flow, GNU make and
Python 3 with NumPy, SciPy and pytest. `make plots` also needs matplotlib and ImageMagick.

## Set-up

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make chain` | builds the netlists, the layouts and their extracted netlists, the logic library and the test signals, then runs the whole chain at the typical corner (the chain transient took 705 to 752 s in the run behind these figures, with other runs sharing the machine) |
| `make check` | builds everything, runs the unit tests and `signoff run` on signoff/squarer.toml, signoff/ota_tia.toml and signoff/macorel.toml (58.6 minutes and 7.05 CPU hours on 8 cores in the run of a57ebfa) |

`.ci/run` installs the Python packages, prints the pending list, calls `make check` and prints the
wall time and the CPU time summed over every process.

Other targets, outside CI:

| Command | What it does |
|---|---|
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges |
| `make votes` | the Monte Carlo of the trim search that sets the logic's vote counts |
| `make logic` | the reset test and the logic bench in Icarus (about 60 s) |
| `make flow` | control.sv through the kit's stock OpenROAD flow into build/flow (about 2.5 minutes on one thread) |
| `make ber` | bit error rate of the chain model against input level at every corner |
| `make calibration-statistics` | the residual offset of the trim search over mismatch samples of the chain model |
| `make trim-spread` | the spread of trim DAC bits 3 and 5 over 30 mismatch samples, unit devices against one device of unit fingers (about 10 s) |
| `make plots` | the datasheet's plots from the last sign-off run, the drawn cells and the leaf schematics |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the hand-written levels above them: tia, integrator, macorel |
| layout/ | Magic scripts that draw the squarer and ota_tia, and the finger merge of their extracted netlists |
| rtl/ | control.sv and its cosimulation wrapper |
| model/ | the real-number SystemVerilog model of the analog chain, one module a block |
| tb/ | the logic bench around control.sv and the chain model, and the reset test |
| flow/ | the stock OpenROAD flow's configuration and constraints for control.sv |
| benches/ | ngspice decks of the sign-off benches, and under benches/model/ the model's block decks and Icarus benches |
| measure/ | measurements read after each bench, the test-signal generator and the vote computation |
| tests/ | unit tests, stimulus cases (tests/cases/, written by `make cases`) and planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| spread/ | the configuration of the trim DAC spread runs |
| doc/ | datasheet, design notes, the design review and the plot scripts |
