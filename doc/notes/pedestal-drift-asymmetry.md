# Pedestal drift with a planted asymmetry

The trim code is found at tt, 1.2 V and 27 C and then has to hold at every corner, so an asymmetry between the sides must not drift by more than the 0.3 mV that the pedestal budget allows from tt to the other corners. Without mismatch the schematic is exactly symmetric and its pedestal is zero, so the drift was measured on a copy with a planted asymmetry.

tests/faults/stp_asymmetry.patch adds one cap_cmim of the trim unit's size (1.15 um square) from stp to holdp in both top levels. It stands for an stp wire that couples to one held node more than to the other. The patch is a deliberate test bug kept for this recorded run, and it is not a [[fault]] entry.

## Run

Each figure comes from the schematic, through `signoff sim signoff/cabhold.toml trim --corner tt,ss_cold,ff_hot --samples 0`, which runs the trim bench once per corner with no mismatch draw. The planted run used commit b4caa41 with the patch applied in a scratch copy, and the reference run used commit 6b883dd, whose circuits and trim bench are the same as b4caa41's. The trim bench finds the code at tt from codes 0 and +8, then runs codes 0, +8 and the tt code at the corner. Pedestals are P minus N, averaged over the last five of 15 cycles.

| Corner | Pedestal without the plant (mV) | Pre-trim pedestal with the plant (mV) | Residual at code -6 (mV) | Unit step (mV) |
|---|---|---|---|---|
| tt | 0.000 | +2.458 | +0.026 | 0.4045 |
| ss_cold | 0.000 | +2.203 | -0.216 | 0.4022 |
| ff_hot | 0.000 | +2.719 | +0.270 | 0.4073 |

The plant moves the tt pedestal by 2.46 mV, and the code found at tt is -6. The pre-trim pedestal drifts by -0.256 mV to ss_cold and by +0.261 mV to ff_hot, which is the stp swing following the supply (2.458 mV scaled by 1.08/1.2 and 1.32/1.2 gives 2.212 and 2.704 mV). The cap corner hardly shows, because the planted cap and the sampling cap are both cap_cmim. The residual stays within 0.27 mV at every corner, against the 0.8 mV limit of the pedestal_trimmed row and inside the 0.3 mV drift budget.

## Rerun on the extracted core

The same two runs were repeated on commit b334203, where the core is drawn and every run simulates its extracted netlist, with the patch rebased on the wire-load block that now also loads the controller's outputs. The extracted core is not exactly symmetric, so the reference run has a pedestal of its own. The figures are magnitudes as the trim bench prints them.

| Corner | Pedestal without the plant (mV) | Pre-trim pedestal with the plant (mV) | Residual at code -6 (mV) | Unit step (mV) |
|---|---|---|---|---|
| tt | 0.143 | 2.344 | 0.080 | 0.4137 |
| ss_cold | 0.116 | 2.107 | 0.309 | 0.4107 |
| ff_hot | 0.167 | 2.574 | 0.139 | 0.4172 |

The code found at tt is again -6. The planted pedestal drifts by -0.237 mV to ss_cold and by +0.230 mV to ff_hot, and the largest residual, 0.309 mV at ss_cold, is 0.01 mV over the 0.3 mV drift budget and well inside the 0.8 mV limit of pedestal_trimmed.

## Limits of this run

This asymmetry scales with the supply alone. An asymmetry in the switches' charge injection or gate coupling also scales with the switch overdrive, which the design review put at about ±30 % over the corners, and estimated at about 0.9 mV of residual at ff_hot for a 2 mV pedestal at tt. No run of that kind was made, and no mismatch seeds were combined with the plant.
