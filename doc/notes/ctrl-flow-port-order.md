# Controller ports reordered by the flow

The first power run on the flow's netlist (commit c5825b2, tt) gave 279.2 uW against 31.3 uW with the Yosys netlist, at the same current in every cycle. OpenROAD writes the module's ports sorted by name (buf_en, clk, hold_o and so on), and the converter took that order for the subcircuit, while spice/cabhold.spice and the stress and block benches connect the controller by position in the RTL's order. The controller's outputs were wired onto its inputs' drivers, and the fight drew about 200 uA. The co-simulated benches were not affected, because the co-simulation wrapper connects by name.

The converter now takes the subcircuit's port order from `--ports`, which mk/ctrl.mk sets to the RTL's order, and fails when that list and the module's ports are not the same set. tests/test_netlist.py compares the RTL's header, the make variable and the top level's instance.
