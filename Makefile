# cabhold build and checks

PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
CELLS := cabhold_core cabhold_clkgen cabhold_testmux cabhold_testbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup netlists layout test check signoff tt crossings schematics rules clean trim-transfer plots pictures sfdr-seeds

all: netlists ctrl layout

# Python packages for the measurements and tests
setup:
	@$(PYTHON) -c 'import numpy, pytest, klayout.db, matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest klayout matplotlib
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

# Drawn blocks, one Magic script each on the shared procedures of layout/draw.tcl
# Magic runs in build/gds, which holds no .mag that it could load by mistake.
LAYOUTS := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/cabhold_*.tcl)))
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null
	@test -s $@ || { echo "layout of $* was not written"; exit 1; }

# Pictures for the documents, from the committed schematics and layout scripts
# KLayout's Python module draws the layouts, xschem and cairosvg the schematics.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
DRAWN := cabhold_core cabhold_clkgen cabhold_testmux cabhold_testbuf
PICTURES := doc/cabhold_bootsw.png doc/cabhold_core_layout.png doc/cabhold_blocks_layout.png

pictures: $(PICTURES)

doc/cabhold_bootsw.png: xschem/cabhold_bootsw.sch doc/plots/schematic.py
	@$(PYTHON) -c 'import cairosvg' 2>/dev/null || $(PYTHON) -m pip install --quiet cairosvg
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) doc/plots/schematic.py $< $@

doc/cabhold_core_layout.png: build/gds/cabhold_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

doc/cabhold_blocks_layout.png: $(DRAWN:%=build/gds/%.gds) layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $(DRAWN:%=build/gds/%.gds) $@

include mk/ctrl.mk
include mk/model.mk

test: setup ctrl
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cabhold.toml

check: signoff test

tt: setup all
	signoff sim signoff/cabhold.toml function --corner tt

# Latch-up and wide-line spacing margins of every drawn block
# A layer that a block does not use must be named, or the script fails on it.
RULES_FLAGS_cabhold_core ?= $(RULES_FLAGS)
RULES_FLAGS_cabhold_clkgen ?= --unused TopMetal2
RULES_FLAGS_cabhold_testmux ?= --unused TopMetal2
RULES_FLAGS_cabhold_testbuf ?= --unused TopMetal2
rules: setup
	@$(foreach block,$(DRAWN),test -f build/gds/$(block).gds || { echo "rules: build/gds/$(block).gds is missing, so nothing was measured (make layout writes it)"; exit 1; }; \
		echo "rules: $(block)"; $(PYTHON) layout/rules.py build/gds/$(block).gds --top $(block) $(RULES_FLAGS_$(block)) || status=1; ) \
		exit $${status:-0}

# Block benches at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) benches/crossings.py $(CROSSINGS_FLAGS)

# SFDR at ff_hot on five mismatch seeds, outside CI, about 20 minutes with five runs at a time
# The sfdr row at nominal never sees HD2, which comes only from the two sides' mismatch.
SEEDS_JOBS ?= 5
sfdr-seeds: all
	signoff sim -j $(SEEDS_JOBS) --out build/sfdr_seeds benches/seeds.toml sfdr

# Curves for the datasheet, outside CI
# RUN is a whole signoff run's folder and RUN_NAME the words that name it on each plot.
RUN ?= build/signoff/cabhold
RUN_NAME ?= signoff run in $(RUN)
TRANSFER_RUN_NAME ?= trim_transfer run in build/datasheet

trim-transfer: all
	signoff sim benches/datasheet.toml trim_transfer --corner tt --out build/datasheet

plots: setup
	$(PYTHON) doc/plots/spectrum.py $(RUN)/spec/sfdr/tt "$(RUN_NAME), extracted core, tt" doc/spectrum.png
	$(PYTHON) doc/plots/pedestal.py $(RUN)/spec/trim "$(RUN_NAME), extracted core" doc/pedestal.png
	$(PYTHON) doc/plots/trim_transfer.py build/datasheet/spec/trim_transfer/tt "$(TRANSFER_RUN_NAME), extracted core" doc/trim_transfer.png

clean:
	rm -rf build
