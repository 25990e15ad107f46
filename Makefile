PDK ?= ihp-sg13g2
export PDK
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
COSIM := $(BUILD)/cosim/control.so
CASES := tests/cases/rf_seed1_008500ns_010111001.pwl tests/cases/rf_seed1_011600ns_1.pwl \
	tests/cases/supply_tone_009600ns_4.pwl tests/cases/rf_seed1_000050ns_10.pwl
CONFIG := signoff/macorel.toml
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))
EXTRACTED := $(patsubst layout/%.tcl,$(BUILD)/extracted/%.merged.spice,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# xschem wants a writable HOME with a .xschem folder; CI runs with an empty HOME
XSCHEM_HOME := $(abspath $(BUILD)/home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layouts extracted cosim cases tests check chain crossings trim-spread votes plots clean

all: netlists layouts extracted cosim cases

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem $(dir $@)
	$(XSCHEM) -o $(abspath $(dir $@)) --netlist_filename $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layouts: $(LAYOUTS)

# each script draws its cell in Magic and writes CELL.gds into the folder it runs in
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@) && rm -f $@
	cd $(dir $@) && $(MAGIC) $(abspath $<) > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/layout/$*.log; echo "no $@"; exit 1; }

extracted: $(EXTRACTED)

# Magic extracts one device per finger, which triples the transistor count of the chain; the
# netlist that the chain simulates joins the fingers of each device again
$(BUILD)/extracted/%.merged.spice: $(BUILD)/layout/%.gds $(BUILD)/netlist/%.spice layout/merge_fingers.py
	@mkdir -p $(dir $@)
	signoff extract signoff/$*.toml $* > $(BUILD)/extracted/$*.log 2>&1 || { cat $(BUILD)/extracted/$*.log; exit 1; }
	python3 layout/merge_fingers.py $(BUILD)/extracted/$*.spice $@

cosim: $(COSIM)

# vlnggen names the library after the first .v file, so the wrapper is copied under that name
$(COSIM): rtl/control.sv rtl/control_cosim.sv
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/control.sv rtl/control_cosim.sv $(BUILD)/cosim/
	cp rtl/control_cosim.sv $(BUILD)/cosim/control.v
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module control_cosim --x-initial-edge -Wno-fatal control.sv control.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }

cases: $(CASES)

tests/cases/rf_seed%.pwl: measure/signal.py
	@mkdir -p $(dir $@)
	python3 -m measure.signal rf --seed $(word 1,$(subst _, ,$*)) \
		--start $(patsubst %ns,%e-9,$(word 2,$(subst _, ,$*))) --bits $(word 3,$(subst _, ,$*)) --output $@

# named supply_tone_STARTns_PHASES.pwl
tests/cases/supply_tone_%.pwl: measure/signal.py
	@mkdir -p $(dir $@)
	python3 -m measure.signal supply --start $(patsubst %ns,%e-9,$(word 1,$(subst _, ,$*))) \
		--phases $(word 2,$(subst _, ,$*)) --output $@

tests:
	python3 -m pytest -q tests

chain: all
	signoff sim $(CONFIG) chain --corner tt

# every configuration in signoff/, the drawn cells' first because they are short
check: all tests
	signoff run signoff/squarer.toml
	signoff run signoff/ota_tia.toml
	signoff run $(CONFIG)

# vote counts of the trim search from a Monte Carlo of the search, about two minutes
votes:
	python3 -m measure.votes

.PHONY: logic flow

# the reset test and the logic bench around the chain model, in Icarus
logic:
	python3 -m measure.logic

# control.sv through the kit's stock OpenROAD flow, from scratch into $(BUILD)/flow
flow:
	python3 -m measure.flow

# each block's shortest benches at the crossings of the ranges, outside CI; the datasheet records them
crossings: all
	signoff run crossings/crossings.toml

# the spread of trim DAC bits 3 and 5 over mismatch samples at tt, drawn as separate unit devices
# and as one device of as many fingers, outside CI; the design notes record it
TRIM_SPREAD := spread/trim_spread.toml

trim-spread:
	signoff sim -j 2 --out $(BUILD)/trim_spread $(TRIM_SPREAD) trim_spread --corner tt
	python3 -m measure.trim_spread $(TRIM_SPREAD) $(BUILD)/trim_spread/spec/trim_spread

# the datasheet's figures, from the run folders of the last sign-off run (needs matplotlib), the
# drawn cells from their GDS through KLayout's Python, and every leaf cell's schematic through
# xschem's SVG print and ImageMagick
plots: layouts
	python3 doc/plots.py $(BUILD)/signoff/macorel/spec
	$(PYTHON_EXE) doc/layout_plots.py $(basename $(notdir $(LAYOUTS)))
	python3 doc/schematic_plots.py $(CELLS)

clean:
	rm -rf $(BUILD) spec

.PHONY: ber calibration-statistics

MODEL_RUNS := $(BUILD)/signoff/macorel.sim.model/spec/model

# the model bench at every corner, whose run folders keep the model's parameters for the two
# targets below
$(MODEL_RUNS)/fast/parameters.json: measure/model.py $(wildcard model/*.sv benches/model/*) | all
	signoff sim $(CONFIG) model

# bit error rate of the chain model against input level at every corner (needs matplotlib)
ber: $(MODEL_RUNS)/fast/parameters.json
	python3 -m measure.model_ber $(MODEL_RUNS) doc/plots

# residual offset of the trim search over mismatch samples of the chain model (needs matplotlib)
calibration-statistics: $(MODEL_RUNS)/fast/parameters.json
	python3 -m measure.model_calibration $(MODEL_RUNS) doc/plots
