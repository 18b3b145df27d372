# trkb kick on the bottom-plate switch at the hold edge

With the latch diode MLH drawn between MLWN and MB, a full-scale input step with a 1 ns edge that started about 0.71 ns before clk's 50 % fall put 1.4013 V between the gate w and the input of MB at ss, 85 C and 1.32 V, on the extracted blocks of commit bba3bc8. As the input falls through MB at the hold edge, w still follows the top plate t through MLWP, and trkb rises just then: in a scratch rerun of the worst edge with 20 ps steps, trkb crossed half the supply 0.32 ns after clk did, and w peaked 1.4004 V above the input 0.29 ns after clk's fall, while it stood up to 0.13 V above t. MLH's trkb gate stub and its Metal4 link to the high trkb track crossed w's tracks next to MB's gate stub: Magic's extraction gave 0.98 fF from trkb to w on each side, 0.457 fF with the link left out, and 0.107 fF before MLH was drawn (commit 7f8d366). That kick lifted w past 1.4 V above the input.

No stress run had seen it, because stress_edge runs at tt, ss_cold and ff_hot, not with slow transistors at 85 C, and its start times lie 0.25 to 0.5 ns apart, while the case passes 1.4 V only within about 0.02 ns of its worst start.

## Bench

benches/stress_edge_sweep.sp is stress_edge with 48 swaps on successive falling clock edges, whose period is 0.01 ns shorter than the clock's. Each side sees a falling input at start times 0.02 ns apart, from 0.93 to 0.46 ns before clk's 50 % fall at the pin at ss, 85 C (the deck measures both leads and prints them as lead_first_ns and lead_last_ns). The row stress_edge_slow_hot runs it at ss_cold's models and passives with 85 C and 1.32 V, and holds every device outside the kit's standard cells to 1.4 V.

## Fix

Each side's MLH now sits at the outer end of the latch row, after MG and beside the substrate tie, outside the span of w's stubs and tracks; its drain still reaches the high trkb track through its own low-channel piece and link. The extraction gives 0.161 fF from trkb to w on each side. The core keeps its size of 101.8 by 180.9 um, and the schematic is unchanged.

## Attempts

1. MLH moved to the outer end of the latch row, after MG. Adopted: 1.3923 V at ss, 85 C.

## Runs

Largest voltage on any device outside the kit's cells over stress_edge_sweep at 1.32 V on the extracted blocks (`signoff sim signoff/cabhold.toml stress_edge_sweep --corner C --at vdd=1.32 --at temp=T`, before on a copy with the core script of commit bba3bc8, after on the change):

| Corner | Before (commit bba3bc8) | After |
|---|---|---|
| ss, 85 C (the row) | 1.4013 V, MB of side N, gate w to its input | 1.3923 V, MB of side P, gate w to its input |
| ss, -40 C (ss_cold) | 1.3937 V, MB of side P | 1.3906 V, trim array select inverter |
| tt models, 85 C | not run | 1.3756 V |
| ff_hot | not run | 1.3723 V |

The .ci/run on a clean clone of commit e7f25ef gave the row the same 1.3923 V.
