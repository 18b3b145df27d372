# cabhold build and checks

PDK ?= ihp-sg13g2
export PDK
PYTHON ?= python3
CELLS := cabhold_core cabhold_clkgen cabhold_testmux cabhold_testbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test check signoff tt blocks clean

all: netlists ctrl

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and a memory undo so parallel runs do not collide
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch
	@grep -qi '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

include mk/ctrl.mk

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cabhold.toml

check: signoff test

tt: all
	signoff sim signoff/cabhold.toml function --corner tt

clean:
	rm -rf build
