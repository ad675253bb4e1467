SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kaistep_dac kaistep_bootstrap kaistep_input_switch kaistep_driver kaistep_top_switch kaistep_comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/kaistep.toml

.PHONY: all deps netlists rtl extract convert test pytest signoff sim sine yield yield-mc driver-settling generated-check
all: convert

# PYTHON PACKAGES
deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# XSCHEM LEAVES
# xschem exits without a netlist where HOME has no .xschem folder, and runs that start
# together need the memory undo buffer.
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# The DAC schematic and the wake-up deck's bootstrap measures are typed out by scripts; each
# committed file must match its script's output.
generated-check:
	@mkdir -p build
	$(PYTHON) scripts/gen_dac.py build/kaistep_dac.sch
	cmp build/kaistep_dac.sch xschem/kaistep_dac.sch
	$(PYTHON) scripts/gen_recharge.py build/recharge.spice
	cmp build/recharge.spice benches/recharge.spice

include mk/rtl.mk
include mk/layout.mk
include mk/comparator.mk
include mk/corners.mk
include mk/flow.mk
include mk/linearity.mk

# DRAWN LEAVES, EXTRACTED
extract: $(DRAWN:%=build/extracted/%.spice)
build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract signoff/$*.toml $*

# ONE CONVERSION AT TYPICAL
convert: deps netlists rtl extract
	$(PYTHON) scripts/convert_once.py

# TESTS
test: pytest signoff

pytest: deps netlists rtl generated-check
	$(PYTHON) -m pytest -q tests

# The converter's configuration takes the machine, and the drawn leaves' own configurations run one
# after another on one more core beside it. The comparator's and the top switch's benches load them
# with the array's extraction, so the array is extracted first.
LEAF_CONFIGS := $(patsubst %,signoff/%.toml,$(DRAWN))
signoff: deps netlists rtl layout extract
	@mkdir -p build
	( status=0; for config in $(LEAF_CONFIGS); do \
	    echo; echo "signoff run $$config"; signoff run $$config -j 1 || status=1; \
	  done; exit $$status ) > build/signoff_leaves.log 2>&1 & leaves=$$!; \
	signoff run $(CONFIG) -j $(JOBS); converter=$$?; \
	wait $$leaves; drawn=$$?; \
	cat build/signoff_leaves.log; \
	test $$converter -eq 0 && test $$drawn -eq 0

# One bench at one corner, while designing: make sim BENCH=dc_codes CORNER=ss_cold
sim: deps netlists rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# UNIT CAPACITOR
# The yield equation's sizing for 99 % yield at ENOB 9.5, with both of the kit's mismatch figures.
yield: deps
	$(PYTHON) -m kaistep.yield_model

# The equation against a direct Monte Carlo of the 512-unit array (doc/yield.md records a run).
yield-mc: deps
	@mkdir -p build
	$(PYTHON) -m kaistep.yield_mc | tee build/yield_mc.txt

# Each driver group's settling to 0.25 LSB from empty bootstraps, at the slow corner.
driver-settling: deps netlists layout
	signoff sim $(CONFIG) driver_settling --corner ss_cold --out build/signoff/driver_settling

# A coherent sine of 64 conversions near Nyquist on the transistors at tt and ss_cold, side by side.
sine: deps netlists rtl layout
	signoff sim $(CONFIG) sine --corner tt --out build/signoff/sine_tt > build/sine_tt.log 2>&1 & tt=$$!; \
	signoff sim $(CONFIG) sine --corner ss_cold --out build/signoff/sine_ss_cold > build/sine_ss_cold.log 2>&1; slow=$$?; \
	wait $$tt; typical=$$?; \
	cat build/sine_tt.log build/sine_ss_cold.log; \
	test $$typical -eq 0 && test $$slow -eq 0
