# Controller synthesis

CTRL_DIR := build/ctrl

.PHONY: ctrl
ctrl: $(CTRL_DIR)/cabhold_ctrl.spice

# Synthesise to kit cells
# abc writes its scratch files under TMPDIR, so point it at /tmp.
$(CTRL_DIR)/cabhold_ctrl.v: rtl/cabhold_ctrl.sv flow/synth.tcl
	mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp yosys -q -l $(CTRL_DIR)/synth.log -c flow/synth.tcl -- $@

# Convert to SPICE
$(CTRL_DIR)/cabhold_ctrl.spice: $(CTRL_DIR)/cabhold_ctrl.v cabhold/netlist.py
	python3 -m cabhold.netlist $< $@
