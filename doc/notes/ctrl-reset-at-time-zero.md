# Controller reset missed at time zero in Icarus

In the first RTL run every output was unknown during reset. rst_n was declared low from time zero, so the `negedge rst_n` of the flops never fired and they stayed at X until the first clock edge. The testbench now starts rst_n unknown and drives it low at 1 ns, which gives the reset edge. The netlist in ngspice does not have this problem because its reset is a level on the flop.
