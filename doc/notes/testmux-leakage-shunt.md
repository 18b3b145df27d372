# Test mux leakage and the simulator's shunt

The testmux_leakage row (signoff/cabhold_testmux.toml, from benches/blocks/cabhold_testmux_tb.sp) reads about 0.010 nA at every corner, and nearly all of it is the 100 Gohm shunt that `rshunt=1e11` places from the held node to ground, not the mux. With a held node at 1.0 V the shunt alone carries exactly 10 pA. The deck takes the largest of four currents, with both held nodes at 0.2 V and tin at 1.0 V, then both at 1.0 V and tin at 0.2 V, so its figure is set by the shunt at 1.0 V unless the off pass gates leak more than that.

To see the devices alone, the row's own decks at tt and ff_hot, with the mux as its extracted layout, were copied and run by hand in ngspice with the kit's start-up file and one thread, once as signoff runs them and once with `rshunt=1e14`. Every operating point converged by dynamic gmin stepping, with no fallback to source stepping or a transient operating point. Currents are in pA, and holdp and holdn gave the same figures in every run.

| Corner | rshunt (ohm) | Held 0.2 V, tin 1.0 V | Held 1.0 V, tin 0.2 V |
|---|---|---|---|
| tt | 1e11 | 1.85 | 10.08 |
| tt | 1e14 | 0.14 | 0.09 |
| ff_hot | 1e11 | 2.61 | 11.84 |
| ff_hot | 1e14 | 4.61 | 1.85 |

At ff_hot with a held node at 0.2 V the off gates leak from tin into the held node, against the shunt's current, so the run with the shunt reads lower than the devices alone. The devices leak at most 4.6 pA (ff_hot), against the row's limit of 0.2 nA. The row and the sign-off options are left as they are, so you should read the figure as the shunt's 10 pA plus at most a few pA of the mux.
