# Controller synthesis

CTRL_DIR := build/ctrl

.PHONY: ctrl
ctrl: $(CTRL_DIR)/cabhold_ctrl.spice $(CTRL_DIR)/cabhold_ctrl_cosim.vvp

# Synthesise to kit cells
# abc writes its scratch files under TMPDIR, so point it at /tmp.
$(CTRL_DIR)/cabhold_ctrl.v: rtl/cabhold_ctrl.sv flow/synth.tcl
	mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp yosys -q -l $(CTRL_DIR)/synth.log -c flow/synth.tcl -- $@

# Convert to SPICE
$(CTRL_DIR)/cabhold_ctrl.spice: $(CTRL_DIR)/cabhold_ctrl.v cabhold/netlist.py
	python3 -m cabhold.netlist $< $@

# Compile for co-simulation in ngspice
# Icarus ignores the kit cells' specify blocks and says so for every edge path, so those lines are dropped.
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
$(CTRL_DIR)/cabhold_ctrl_cosim.vvp: rtl/cabhold_ctrl_cosim.sv $(CTRL_DIR)/cabhold_ctrl.v
	rm -f $@
	iverilog -g2012 -s cabhold_ctrl_cosim -o $@ $^ $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v \
		2>&1 | { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }
	@test -s $@ || { echo "iverilog wrote no $@"; exit 1; }

# Controller bench and reset test
# Both read the gate-level netlist named here and never rebuild it.
CTRL_NETLIST ?= $(CTRL_DIR)/cabhold_ctrl.v

.PHONY: ctrl-bench ctrl-reset
ctrl-bench:
	$(PYTHON) benches/ctrl_bench.py --netlist $(CTRL_NETLIST)

ctrl-reset:
	$(PYTHON) benches/ctrl_reset.py --netlist $(CTRL_NETLIST)
