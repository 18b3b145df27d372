# Stress runs started from a false operating point

The first test-read stress run started from a DC operating point at the full 1.32 V supply. Nothing in the core fixes the boost capacitor's plates or the doubler nodes at DC, so the operating point left CB empty and d1 near ground, and the first doubler kick then put 2.07 V from gate to drain on the charge device MC at ss_cold. A real supply never reaches 1.32 V with the doubler in that state, because d1 and t are pulled up through MN1, MN2 and MC as VDD rises.

Every stress deck now starts from 0 V on every supply, so the operating point is all zeros and true. The supply ramps over 500 ns in the track, hold and read runs, over 200 ns in the controller's own run and over 100 ns in the core-level run. In the read run the clock runs through the ramp and rst_n is held low until the ramp ends, which is the power-up that the startup bench uses. The read co-simulates the controller (`cabhold_cosim`), so it now runs the ramp and a full side-P read with N = 2 in 1,600 ns.

In the read from the ramp at 1.32 V, MC sees at most 0.90 V gate to source and 0.78 V gate to drain at ss_cold, and 0.87 V and 0.62 V at ff_hot (commit 3231d00, schematic). Its largest gate-to-source figure over all runs, 1.18 V at ss_cold, comes at a normal hold start, where the row stress_charge holds it. Note that the co-simulated controller's pin buffers drive only a bridge, so their outputs ring up to 1.49 V. They stand in for the controller's input gates and are left out of the scan, and the controller's own run scans the real cells.
