PDK ?= ihp-sg13g2
export PDK
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
COSIM := $(BUILD)/cosim/control.so
CASES := tests/cases/rf_seed1_012000ns_010111001.pwl tests/cases/rf_seed1_012000ns_10.pwl \
	tests/cases/rf_seed1_016500ns_10.pwl tests/cases/supply_tone_012000ns.pwl
CONFIG := signoff/macorel.toml
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# xschem wants a writable HOME with a .xschem folder; CI runs with an empty HOME
XSCHEM_HOME := $(abspath $(BUILD)/home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layouts cosim cases tests check chain supply-mismatch plots clean

all: netlists layouts cosim cases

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

cosim: $(COSIM)

# vlnggen names the library after the first .v file, so the wrapper is copied under that name
$(COSIM): rtl/control.sv rtl/control_cosim.sv
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/control.sv rtl/control_cosim.sv $(BUILD)/cosim/
	cp rtl/control_cosim.sv $(BUILD)/cosim/control.v
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module control_cosim -Wno-fatal control.sv control.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }

cases: $(CASES)

tests/cases/rf_seed%.pwl: measure/signal.py
	@mkdir -p $(dir $@)
	python3 -m measure.signal rf --seed $(word 1,$(subst _, ,$*)) \
		--start $(patsubst %ns,%e-9,$(word 2,$(subst _, ,$*))) --bits $(word 3,$(subst _, ,$*)) --output $@

tests/cases/supply_tone_%ns.pwl: measure/signal.py
	@mkdir -p $(dir $@)
	python3 -m measure.signal supply --start $*e-9 --output $@

tests:
	python3 -m pytest -q tests

chain: all
	signoff sim $(CONFIG) chain --corner tt

check: all tests
	signoff run $(CONFIG)

# the supply bench on fixed-seed mismatch samples, too long for CI; its figures go to the datasheet
supply-mismatch: all
	for corner in tt slow fast; do \
		signoff sim $(CONFIG) supply --corner $$corner --samples 8 --out $(BUILD)/signoff/supply_mismatch_$$corner || exit 1; \
	done

# the datasheet's figures, from the run folders of the last sign-off run (needs matplotlib)
plots:
	python3 doc/plots.py $(BUILD)/signoff/macorel/spec

clean:
	rm -rf $(BUILD) spec
