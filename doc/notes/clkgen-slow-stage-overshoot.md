# Overshoot of the slow delay stages

The stress run at tt and 1.32 V found t6_u at 1.525 V and t5_u at 1.51 V, 0.2 V above VDD, and the same nodes 0.15 V below ground on the other edge. At ss_cold every slow node of the delay line did the same (0.13 to 0.21 V past the rails, up to 1.534 V on a device, commit 0c1a5ab). These were the outputs of the current-starved stages (0.2 um and 0.5 um long drivers). When a stage's input switched, the gate-drain cap of the driver that was on, large in a long channel, coupled the input step onto the output before the driver could respond.

The NANDs that make gndp, dbl and stp showed a second effect. The later tap drove the lower NMOS, so on the track edge it fell while the upper device was already off, and the floating series node was pulled 0.2 V below ground (1.52 V from stp_g to stp_x).

## Fix

- Every delay driver is now 0.13 um long (0.3 um NMOS, 0.6 um PMOS), and each slow node carries a cap_cmim of 1.15 um (4 um on t6, 6.5 um on t7). For a fixed delay the kick scales with the square of the channel length.
- Each restoring inverter output carries a 1.3 um cap_cmim, and each tap has a 0.6/1.0 um driver and a 1.3 um cap_cmim. A tap that drives the upper NMOS of a NAND is kicked by the NAND's output edge.
- In each phase NAND the earlier tap drives the lower NMOS, so the series node is still tied to the output when that tap falls.
- trk and trkb have 2.4/4.8 um drivers, because the latch kick caps of the core couple their own edges back into them (0.1 V below ground on trk with 1.6/3.2 um). dbl and dblb keep 1.6/3.2 um drivers, because stiffer ones slowed the switch gate's rise (gate-rise-after-clkgen-rework.md), and the doubler caps still pull dblb about 0.09 V below ground after it falls.
- dis is taken from t1 and gndp from t4, so the gate discharge starts at about the same time as before the rework (0.79 ns after clk at ss_cold and 1.08 V, against 0.99 ns).

The excursion of the clock generator's internal nodes beyond the rails, printed by the block bench (benches/blocks/cabhold_clkgen_tb.sp), went from 218 mV to 60 mV at ss_cold and 1.32 V. The edge order holds at every corner:

| Block bench, from the clk edge (ns) | tt, 1.2 V | ss_cold, 1.08 V | ss_cold, 1.32 V | ff_hot, 1.32 V |
|---|---|---|---|---|
| hold: trk falls | 0.30 | 0.47 | 0.29 | 0.21 |
| hold: dis rises | 0.48 | 0.78 | 0.47 | 0.33 |
| hold: gndp rises | 1.18 | 1.99 | 1.18 | 0.79 |
| hold: dbl rises | 2.05 | 3.59 | 2.11 | 1.36 |
| hold: stp rises | 3.25 | 5.93 | 3.44 | 2.12 |
| track: stp falls | 0.21 | 0.33 | 0.20 | 0.15 |
| track: dbl falls | 0.47 | 0.78 | 0.47 | 0.33 |
| track: gndp falls | 0.67 | 1.11 | 0.67 | 0.46 |
| track: dis falls | 0.88 | 1.48 | 0.88 | 0.60 |
| track: trk rises | 1.21 | 2.02 | 1.20 | 0.83 |
| track phase | 24.1 | 23.4 | 24.1 | 24.4 |
| excursion (mV) | 56 | 70 | 60 | 58 |
| power (uW) | 22.2 | 18.8 | 28.2 | 26.4 |

These are from commit be57b3c. The track edge is about 0.3 ns later than before, so at ss_cold and 1.08 V the bench's skip check (next track within 2 ns of clk) fails by 30 ps, while the track phase stays above 22 ns.

## The hold gate in test mode

The hold gate h = NAND(clk, samp_en) has the same floating series node, and no input order avoids it. With samp_en on the lower NMOS, h_x floats and is pulled below ground once per test-mode hold, when the controller lowers samp_en just after clk falls (1.586 V from h to h_x at ss_cold in stress_read, commit 3cc595f). With clk on the lower NMOS it floats on every falling clk edge of the hold instead (1.608 V, commit a975978), so samp_en stays on the lower device.

A PMOS from h to h_x with clk on its gate was tried first. It held h_x at VDD while clk was low, and clk's rising edge then lifted the node to 1.72 V, because MNha cannot conduct with its source at VDD. The fix is an NMOS, MNhx, from h to h_x, driven by the complement of samp_en (MPhs and MNhs, 1.2/0.6 um, with a 1.3 um cap_cmim to damp samp_en's edge). It is on only while samp_en is low, so it is off in normal mode and the gate works as before. When samp_en falls it pulls h_x up towards h less a threshold. A 1.3 um cap_cmim (Chx) on h_x keeps clk's next rising edge from lifting the node past VDD, which it did by 0.09 V at ff_hot without it. In normal mode h_x sits at ground through MNhb, so the cap does not load the hold line.

In copies of the stress_read deck (schematic, 1.32 V, working tree after commit 5f0b86c) the largest drain-to-source voltage of MNha is 1.358 V at ss_cold and 1.338 V at ff_hot, and the largest gate-to-drain voltage of MNhb 1.381 V and 1.361 V.
