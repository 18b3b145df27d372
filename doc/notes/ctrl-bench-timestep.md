# Controller bench stopped on a small timestep

With the first read changed to N = 3, the transistor-level controller bench stopped at 2125.6 ns with "Timestep too small" on node clk, just after the falling edge that starts the second hold. Every measurement of the test-mode exit then failed. The same deck with N = 4 had run through, so the stop comes from the solver and not from the netlist.

The bench now runs with `method=gear reltol=1e-4` instead of `reltol=1e-3`. You should expect about 1.7 times the CPU time (543 s instead of 320 s at tt), and the first read and the exit give the same figures to within 0.05 ns.
