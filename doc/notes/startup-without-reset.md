# Start-up with rst_n never asserted

This recorded run checks that the controller cannot hold the track-and-hold after power-up when the reset pin is never driven low. It is the startup bench at tt (commit 11569aa) with the reset source tied so that rst_n follows the ramping supply and is never asserted. The supply ramps over 1 us with the clock running, test_en low and +0.7 V differential input.

| Run | rst_n | Held value from the first falling edge after 1.03 us | Cycles to valid |
|---|---|---|---|
| startup bench, tt | low until VDD is within 1 %, released at 1.0175 us | 0.69751 V | 1 |
| no-reset run, tt | never asserted | 0.69751 V | 1 |

With test_en low, a falling edge clears any controller state that is away from idle, because the controller's clock gate stays enabled until it is idle. The held values from the first measured edge on are those of the bench with reset. The run saved only the held nodes, so it does not show at which edge of the ramp samp_en first went high. The run took 2,043 s of CPU with seven other runs on the machine. It was run once, at tt only, outside CI.
