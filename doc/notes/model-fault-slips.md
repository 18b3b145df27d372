# Planted fault on the model

The model's figures come from block simulations of the extracted core and the schematic clock generator, so a slip in either moves them. The planted fault had to fail a model row. Neither locked model row can do it: model_agreement compares two views that move together, and sfdr_nyquist is a stretch row. The project therefore has its own row, model_sfdr, which holds the model's SFDR at 4.84375 MHz to the specification's 62 dB at every corner.

## Slips tried

Each slip was applied to a copy of the worktree and judged by `signoff sim signoff/cabhold.toml model` at the named corners. A slip in the core was made in the schematic and in layout/cabhold_core.tcl alike, because the benches simulate the core's extracted layout. The tracking deck changed during this work, so each slip is compared with the unchanged design on the same revision of the deck. The last revision, with eight warm-up cycles, is that of commit 4ed3a89.

| Slip | Views | Model SFDR at 4.84375 MHz, slip against unchanged design |
|---|---|---|
| dis driver given the slow stp driver's size | clock generator | 85.4 against 86.1 dB at tt (two warm-up cycles) |
| dis gated from h in place of t1, so it starts with the fall of trk | clock generator | 86.3 against 86.1 dB at tt, 65.7 against 65.7 dB at ff_hot (four warm-up cycles) |
| gndp gated from t1 and t2, so the bottom plate is grounded 0.3 ns earlier | clock generator | 65.6 against 65.7 dB at ff_hot (four warm-up cycles) |
| boost cap CB at 17.9 um, its size on the first schematic | core | 65.7 against 71.5 dB at ss_cold, 66.0 against 65.7 dB at ff_hot (four warm-up cycles) |
| CB at 14 um | core | at ss_cold the bench stopped, since N's tracking lag at 1.0 V had the wrong sign (four warm-up cycles) |
| doubler caps CD1 and CD2 at 3 um, their size on the first schematic | core | 55.5 against 71.7 dB at ss_cold with four warm-up cycles, 64.9 against 71.5 dB with eight |
| CB at 16 um | core | 61.0 against 71.5 dB at ss_cold |
| CB at 15 um | core | 57.6 against 71.5 dB at ss_cold |
| CB at 17.9 um with CD1 and CD2 at 3 um, all three at the first schematic's sizes | core | 59.9 against 71.5 dB at ss_cold |

The clock generator's slips hardly move the model, because the hold-edge order that they change does not set HD3 at any corner. The boost and doubler caps set the switch's gate drive, and the curvature of the on-resistance that follows sets HD3 at ss_cold. A cross-coupled feedthrough cap left off one side was not run. The lost cap's share is proportional to the other side's input, so by the architecture's arithmetic it moves the differential gain and offset, which the function row holds, and not SFDR.

The doubler caps alone first looked like a catch at 55.5 dB, set by HD2. The transistors' sfdr bench with that slip gave 68.0 dB at ss_cold (HD3 -68.0 dBc, HD2 -88.9 dBc) against 72.1 dB without it. With the weaker doubler the boost cap was still charging in the tracking deck's first level (held error 66 mV in the fourth cycle), and that start-up transient entered the fit as an asymmetry between the sides. With eight warm-up cycles the model gave 64.9 dB, 3.1 dB below the transistors, and the slip no longer fails the row.

## The fault

tests/faults/small_boost_cap.patch draws the boost cap CB of both switches at 15 um instead of 20.5 um, in the schematic and in layout/cabhold_core.tcl alike. The earlier fault, CB at 17.9 um with the doubler caps at 3 um, failed model_sfdr at ss_cold with 59.9 dB while the transistors with the same slip gave 62.3 dB, so its catch rested on the model reading 2.4 dB below the transistors. A slip that the model misses by less than the 3 dB that the agreement row allows proves nothing about the model, so the slip was chosen to miss by more.

With CB at 15 um, applied to a copy of commit 020720a and built with `make netlists layout`, `signoff sim signoff/cabhold.toml model --corner ss_cold` gave a model SFDR of 57.61 dB, 4.4 dB below the row's 62 dB, and `signoff sim signoff/cabhold.toml sfdr --corner ss_cold` gave 57.91 dB on the transistors (HD3 -57.9 dBc, HD2 -108.3 dBc), against 71.5 dB and 72.1 dB without the slip. The two views agree within 0.3 dB with the slip, so the catch no longer depends on the model's error. The transistors' sfdr row fails with this slip too, but the [[fault]] entry reruns model_sfdr alone, which is the shorter bench. In the whole CI run on commit 365dd43, with all four blocks extracted, the [[fault]] entry failed model_sfdr at ss_cold with 57.93 dB.
