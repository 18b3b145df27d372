# Clock generator layout slower than its schematic

The drawn clock generator (layout/cabhold_clkgen.tcl) has two rows. The delay line runs left to right in the lower row, and every node of it has its MIM cap over or under its own via slot, alternating from slot to slot. The phase gates sit in the upper row in the edge order, starting over t4, above a channel of Metal3 tap tracks. Their outputs rise to a bus over the phase gates and leave on the right edge, trk at the top and stp at the bottom, 1.5 um apart. clk and samp_en enter on channel tracks at the left edge.

## First cut

The first layout was one row, 108 um long, with the phase gates after t7. Its caps hung in two rows under the VSS rail on a shared Metal5 plate, and the seven tap tracks ran over the PMOS at 0.5 um pitch. It passed DRC and LVS, but the extracted block bench started the track phase 2.10 ns after the clk edge at 100 ns at tt, against 1.30 ns on the schematic with its estimated wire loads, so clkgen_skip failed at tt as well.

Each slow node carried about 2.6 fF of wiring against its cap of about 2 fF, most of it the Metal4 drop to the cap under the VSS plate and the cap's TopMetal1 tab. The taps ran up to 100 um side by side, and h alone had 11.6 fF to t1 and over 20 fF in all.

## Fix

The changes below were made in this order, and the track start at tt is given after each one.

| Layout | Track start at tt (ns) |
|---|---|
| First cut, one row | 2.10 |
| Each cap at its slot, above or below the row, and no shared plate | 1.73 |
| Phase gates in a second row over a tap channel, starting over t4 | 1.64 |
| The four long taps (h, t1, t2, t3) never on neighbouring tracks, and each delay inverter's output contact on the side away from its input | 1.55 |
| Smaller cap islands, and the output bus at 1.5 um instead of 1.0 um | 1.55 |

Scratch runs at tt on copies of the extracted netlist of the two-row layout (1.64 ns) showed where the rest of the delay lay. Without any wiring on the slow nodes (t1_s to t7_u) the track started after 1.24 ns, without any on the taps after 1.33 ns, and without only the coupling between nodes of the delay line after 1.33 ns. The last two steps went after that coupling.

The extracted wiring is now 136 fF in all (cabhold_clkgen.wiring_fF). A slow node still carries about 2.2 fF. About 0.4 fF of it comes with the cap itself, whose 1.64 um TopMetal1 is wider than the MIM, and about 0.6 fF is coupling to the TopMetal1 of the caps two slots away.

## Remaining difference

Most phase edges of the drawn block come 10 to 26 % later than those of the schematic with its estimated loads, and the track phase keeps at least 23.0 ns against 22 ns.

| Corner | Figure | Schematic, estimated loads | Schematic, no loads | Extracted layout |
|---|---|---|---|---|
| tt | track start after the clk edge at 100 ns (ns) | 1.297 | 1.244 | 1.547 |
| tt | track phase (ns) | 24.09 | 24.12 | 23.85 |
| tt | stp rises after clk falls (ns) | 3.35 | 3.23 | 3.84 |
| ss_cold | track start after the clk edge at 100 ns (ns) | 2.133 | 2.034 | 2.574 |
| ss_cold | track phase (ns) | 23.44 | 23.50 | 23.03 |
| ss_cold | stp rises after clk falls (ns) | 6.10 | 5.89 | 6.97 |
| ff_hot | track start after the clk edge at 100 ns (ns) | 0.901 | 0.868 | 1.065 |
| ff_hot | track phase (ns) | 24.39 | 24.41 | 24.23 |
| ff_hot | stp rises after clk falls (ns) | 2.17 | 2.11 | 2.50 |

The drawn block does not make clkgen_skip pass at ss_cold. It misses the 2 ns check there by 0.57 ns, where the schematic missed it by 0.13 ns (clkgen-track-start-delay.md). The rows of the whole IP see these later phases as soon as signoff/cabhold.toml simulates this layout in place of the schematic.
