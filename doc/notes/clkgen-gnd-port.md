# Clock generator phase shorted to ground by its name

The bottom-plate phase was first named `gnd`, and in the bench it never moved while the supply drew about 330 uA. ngspice takes a node called `gnd` as the global ground, even as a subcircuit port, so the phase driver was tied straight to node 0. The port is now named `gndp`, and no cell or deck should use `gnd` as a signal name.
