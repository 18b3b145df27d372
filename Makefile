# cabhold build and checks

PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
CELLS := cabhold_core cabhold_clkgen cabhold_testmux cabhold_testbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists test check signoff tt crossings schematics rules clean

all: netlists ctrl

# Python packages for the measurements and tests
setup:
	@$(PYTHON) -c 'import numpy, pytest, klayout.db' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest klayout
	@mkdir -p $(HOME)/.xschem

# Regenerate the schematics that scripts write
schematics:
	$(PYTHON) xschem/cabhold_trimarray.py > xschem/cabhold_trimarray.sch
	$(PYTHON) xschem/cabhold_clkgen.py > xschem/cabhold_clkgen.sch

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and a memory undo so parallel runs do not collide
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch
	@grep -qi '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

include mk/ctrl.mk

test: setup ctrl
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cabhold.toml

check: signoff test

tt: setup all
	signoff sim signoff/cabhold.toml function --corner tt

# Latch-up and wide-line spacing margins of the drawn core
CORE_GDS := build/gds/cabhold_core.gds
rules: setup
	@test -f $(CORE_GDS) || { echo "rules: $(CORE_GDS) is missing, so nothing was measured (make layout writes it)"; exit 1; }
	$(PYTHON) layout/rules.py $(CORE_GDS) --top cabhold_core $(RULES_FLAGS)

# Block benches at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) benches/crossings.py $(CROSSINGS_FLAGS)

clean:
	rm -rf build
