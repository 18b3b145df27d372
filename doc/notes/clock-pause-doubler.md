# Doubler nodes emptied by a clock pause

A clock that stops for a few milliseconds with the supply up is the usual state of a product chip before its converter starts. Nothing held the doubler nodes d1 and d2 or the boost top plate t at DC, so during such a pause they leaked towards ground. The first rising clk edge after it then dropped dbl by VDD and pushed d1 below ground until its junctions clamped it, at -0.54 V at ss_cold. The charge device MC (drain at VDD, gate on d1) and the cross pair MN1 and MN2 then saw VDD plus that undershoot. The clamp MCL1 and MCL2 from d1 to t bounds MC's gate-source voltage only, and a clock stopped high empties d2 the same way for the next hold edge (1.609 V on MN2 at ss_cold, started from the operating point with clk high).

No stress run had seen it, because every deck started from 0 V and started the clock at most about 105 ns after the supply ramp, while the doubler still held the ramp's charge.

## Bench

benches/stress_pause.sp ramps the supply with the clock running, stops clk low after a hold edge for 20 ms, runs three cycles, stops it high after a track edge for 20 ms and runs three more, with full-scale DC inputs from 50 ohm. With the simulator's 100 Gohm shunt on every node, 20 ms is several time constants of the doubler nodes, which reach their DC levels. Its 10 us step ceiling through the pauses and the check of it are in doc/runtime.rst. The stress bench scans every device of the normal-mode top level (`python3 benches/stress.py stress_pause`), and the row stress_pause holds every device outside the kit's standard cells to 1.4 V at 1.32 V.

A start from the DC operating point with the supply up reaches the same doubler state in a shorter run, but it leaves the floating latch of each switch wherever the solver puts it, often at its metastable point, which no pause reaches while the boost capacitor holds a few hundred millivolts. The bench therefore simulates the pause itself.

## Fix

Each side has two diode-connected NMOS, MH1 from VDD to d1 and MH2 from VDD to d2 (0.3/0.13 um). They are off whenever their node is at or above VDD, which is every moment of normal operation, and during a pause they hold the node 0.1 to 0.4 V under VDD. d1 then stays above ground at the first edge, and MC keeps t at 0.6 to 1.0 V, so the latch keeps its hold state through the pause. A third diode on t was tried and dropped: with t held near VDD − VT the operating-point start put the latch in its track state at ff_hot (1.52 V across it), and in the transient pause t is already held through MC.

## Runs

Largest voltage on any device outside the kit's cells over stress_pause at 1.32 V, scratch runs of the bench on the extracted blocks (`benches/stress.py stress_pause` with signoff's header and cell netlists):

| Corner | Before (commit 71608cc) | With MH1 and MH2 | Doubler alone, with MH1 and MH2 |
|---|---|---|---|
| tt | 1.690 V, MN1, MN2 and MC | 1.380 V, trim select inverter | 1.228 V |
| ss_cold | 1.855 V, MN1, MN2 and MC | 1.391 V, trim select inverter | 1.245 V |
| ff_hot | 1.372 V, trim select inverter | 1.372 V, trim select inverter | 1.234 V |
| ss, 85 C | 1.702 V in the older extraction's operating-point start | 1.380 V, trim select inverter | 1.262 V |
| ff, -40 C | 1.730 V in the older extraction's operating-point start | 1.381 V, trim select inverter | 1.200 V |

The trim array's select inverter, kicked by stp, reaches the same 1.39 V in the stress runs without a pause. Pauses of 0.3, 1, 3 and 8 ms, which leave the doubler part-emptied, gave at most 1.245 V on the doubler at tt and ss_cold, and the 20 ms pause with the shunt raised to 10 Tohm, so that only the devices' own leakage empties the nodes, gave 1.267 V at tt and 1.258 V at ss_cold (1.478 V at tt before the fix).
