# Controller place and route

CTRL_DIR := build/ctrl
CTRL_FLOW := $(CTRL_DIR)/flow
CTRL_RESULTS := $(CTRL_FLOW)/results/ihp-sg13g2/cabhold_ctrl/base
FLOW_HOME ?= /opt/orfs/flow

.PHONY: ctrl
ctrl: $(CTRL_DIR)/cabhold_ctrl.spice $(CTRL_DIR)/cabhold_ctrl_cosim.vvp

# Run the kit's stock flow from RTL to the routed, filled layout
# Its own Makefile writes only under WORK_HOME. The old run is removed first because the flow
# skips steps whose outputs look current. abc writes its scratch files under TMPDIR.
$(CTRL_RESULTS)/6_final.v: rtl/cabhold_ctrl.sv $(wildcard flow/*)
	rm -rf $(CTRL_FLOW)
	mkdir -p $(CTRL_FLOW)
	@echo "ctrl: running the flow from $(FLOW_HOME), log in $(CTRL_FLOW)/flow.log"
	TMPDIR=/tmp $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(CTRL_FLOW) NUM_CORES=2 finish > $(CTRL_FLOW)/flow.log 2>&1 \
		|| { tail -n 40 $(CTRL_FLOW)/flow.log; echo "ctrl: the flow failed"; exit 1; }
	@awk '/^Log +Elapsed/ {table = ""} {table = table $$0 "\n"} END {printf "%s", table}' $(CTRL_FLOW)/flow.log
	@test -s $(CTRL_RESULTS)/6_final.spef || { echo "ctrl: the flow wrote no parasitics"; exit 1; }

# Take the final netlist with its clock tree, repair buffers and dummy load
$(CTRL_DIR)/cabhold_ctrl.v: $(CTRL_RESULTS)/6_final.v
	cp $< $@

# Convert to SPICE
# The flow sorts the ports by name, and the top level connects them by position in the RTL's order.
CTRL_PORTS := clk rst_n test_en sdi sen samp_en selp seln buf_en hold_o
$(CTRL_DIR)/cabhold_ctrl.spice: $(CTRL_DIR)/cabhold_ctrl.v cabhold/netlist.py
	python3 -m cabhold.netlist --ports "$(CTRL_PORTS)" $< $@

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
