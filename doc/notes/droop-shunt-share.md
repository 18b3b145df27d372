# Droop and the simulator's shunt

The droop row (benches/droop.sp, ff_hot) gave 0.607 mV on side P, and more than half of it is not the circuit. The sign-off options hold `rshunt=1e11`, which places 100 Gohm from every node to ground. Each kit cap_cmim and each kit MOS is a subcircuit with internal nodes, so every capacitor unit on a held node brings a node at the held level with its own shunt. The leakage deck sees 33 such nodes a side (the shunt's part is 66.0, 198 and 330 pA at 0.2, 0.6 and 1.0 V held, at every corner and temperature). At 1.0 V that is 330 pA, more than the devices leak at ff_hot and 85 C.

## Why the shunt is extrapolated out

No run could simply drop it. With `rshunt` raised to 1e13, 1e14 or 1e16 ohm by a later `.options` line, the leakage deck's operating point failed dynamic gmin, true gmin and source stepping and fell back to a transient operating point. The decks with the controller need 1e11 ohm (whole-ip-operating-point.md). The held-node current and the droop are both linear in the shunt's conductance, so each figure was taken at several shunts and extrapolated to zero conductance.

Note that an operating point that converges only by source stepping, or through the transient fallback, leaves ngspice's gmin (1e-12 S) from every node to ground for the rest of the run. A 1 V source on a node that nothing else loads shows the conductance actually used, and every scratch run below was read through it.

## Leakage of the held node

The figures come from the model bench's leakage deck (`signoff sim signoff/cabhold.toml model --corner CORNER`, commit 688686f, core as its extracted layout), which now runs every point at 1e11 and 5e10 ohm. Both sides gave the same currents to within 0.1 pA, so one table serves for P and N. Each cell gives the current out of the held node as run with the 1e11 ohm shunt, then the devices alone, in pA. A negative current flows into the held node. Extrapolating at ff_hot from 2e11 and 5e10 ohm instead gave the same device currents to within 0.5 pA.

| Corner | Temperature | Held | Input 0.2 V | Input 0.6 V | Input 1.0 V |
|---|---|---|---|---|---|
| ff_hot | -40 C | 0.2 V | 65.6, -0.4 | 65.6, -0.4 | 65.6, -0.4 |
| ff_hot | -40 C | 0.6 V | 205.2, 7.2 | 205.3, 7.2 | 205.3, 7.2 |
| ff_hot | -40 C | 1.0 V | 451.0, 121.0 | 451.0, 121.0 | 451.0, 121.0 |
| ff_hot | 27 C | 0.2 V | 65.4, -0.5 | 64.7, -1.4 | 64.2, -1.8 |
| ff_hot | 27 C | 0.6 V | 209.4, 11.5 | 209.0, 10.9 | 209.0, 10.9 |
| ff_hot | 27 C | 1.0 V | 520.0, 190.0 | 519.4, 189.4 | 519.4, 189.4 |
| ff_hot | 85 C | 0.2 V | 62.3, -3.8 | 46.4, -19.8 | 37.3, -28.9 |
| ff_hot | 85 C | 0.6 V | 227.7, 29.6 | 211.6, 13.5 | 211.7, 13.7 |
| ff_hot | 85 C | 1.0 V | 610.1, 279.5 | 585.2, 254.6 | 585.2, 254.6 |
| tt | -40 C | 0.2 V | 65.9, -0.1 | 65.9, -0.1 | 65.9, -0.1 |
| tt | -40 C | 0.6 V | 199.6, 2.0 | 199.6, 2.0 | 199.6, 2.0 |
| tt | -40 C | 1.0 V | 359.3, 29.2 | 359.3, 29.2 | 359.3, 29.2 |
| tt | 27 C | 0.2 V | 65.9, -0.2 | 65.8, -0.2 | 65.7, -0.3 |
| tt | 27 C | 0.6 V | 200.5, 2.5 | 200.5, 2.5 | 200.5, 2.5 |
| tt | 27 C | 1.0 V | 375.7, 45.5 | 375.5, 45.3 | 375.5, 45.3 |
| tt | 85 C | 0.2 V | 64.3, -1.9 | 61.4, -4.7 | 59.6, -6.6 |
| tt | 85 C | 0.6 V | 203.3, 5.0 | 200.4, 2.2 | 200.4, 2.2 |
| tt | 85 C | 1.0 V | 396.0, 66.3 | 391.6, 62.0 | 391.6, 62.0 |
| ss_cold | -40 C | 0.2 V | 66.0, 0.0 | 66.0, 0.0 | 66.0, 0.0 |
| ss_cold | -40 C | 0.6 V | 198.2, 0.2 | 198.2, 0.2 | 198.2, 0.2 |
| ss_cold | -40 C | 1.0 V | 337.2, 7.1 | 337.2, 7.1 | 337.2, 7.1 |
| ss_cold | 27 C | 0.2 V | 66.0, 0.0 | 66.0, 0.0 | 66.0, 0.0 |
| ss_cold | 27 C | 0.6 V | 198.2, 0.2 | 198.2, 0.2 | 198.2, 0.2 |
| ss_cold | 27 C | 1.0 V | 340.6, 10.6 | 340.7, 10.6 | 340.7, 10.6 |
| ss_cold | 85 C | 0.2 V | 64.9, -1.2 | 64.7, -1.5 | 64.5, -1.6 |
| ss_cold | 85 C | 0.6 V | 198.4, 0.3 | 198.0, -0.6 | 198.0, -0.6 |
| ss_cold | 85 C | 1.0 V | 345.8, 15.8 | 344.8, 14.1 | 344.8, 14.1 |

## The droop row

The row's own run is `signoff sim signoff/cabhold.toml droop --corner ff_hot` on commit 0c3910c. The other runs used a scratch copy of the same run's deck with a later `.options rshunt=` line and the probe source, run by hand in ngspice with the kit's start-up file and one thread. The core is its extracted layout in every run. P is held at 1.0 V with its input at 0.2 V, N the reverse, and the change is taken from 990 to 1990 ns.

| rshunt line | Conductance at the probe | Operating point | P change (mV) | N change (mV) |
|---|---|---|---|---|
| 4e11 | 3.5 pS | transient fallback | -0.3920 | -0.0021 |
| 2e11 | 6.0 pS | source stepping | -0.4744 | -0.0203 |
| 1e11 (the row) | 10 pS, not probed | gmin stepping | -0.6066 | -0.0496 |
| 5e10 | 20 pS | gmin stepping | -0.9364 | -0.1225 |

A straight line fits all four to within 0.2 uV, the resolution of the printed figures. At zero conductance P droops by 0.277 mV and N rises by 0.023 mV, so at the row's shunt the devices give 0.277 mV of the 0.607 mV and the shunt 0.330 mV (54 %). On N the shunt's -0.073 mV outweighs the devices' +0.023 mV, because the input at 1.0 V leaks into the node held at 0.2 V. The devices' part agrees with the leakage deck (279.5 pA over 1 us on 1.046 pF is 0.267 mV). The shunt's part is about 5 % more than the deck's 33 nodes predict, and that difference was not traced.

## What was changed

The droop row and the sign-off options stay as they are, so the row's figure still carries the shunt. The model bench now extrapolates its leakage table to no shunt (cabhold/model.py), and the model's droop against temperature (doc/model_droop.png) shows the devices alone. At ff_hot and 85 C the model gives 0.262 mV against the 0.277 mV found above from the transistors.
