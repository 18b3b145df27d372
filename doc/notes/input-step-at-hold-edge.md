# Input step at the hold edge

When clk falls, the floating latch opens the top-plate PMOS MP and the bottom-plate switch MB, and the discharge of the switch gate g through the cascode MK starts only afterwards. In between, g keeps the level it had in track (vin + k·VDD) while nothing ties it to the input any longer. A full-scale input fall in that window therefore lifts g of the sampling switch MS, which is still on, more than VDD above the new input. The clock generator took dis from its first delay tap, about 0.3 ns after trkb at tt, and MK conducted another 0.1 to 0.2 ns later, once MD had pulled the node x below it a threshold under VDD. An input that started to fall just before the edge also overstressed MB, whose gate w sits at the top plate in track while the bottom plate lags the falling input through MB itself.

No stress run had seen it, because every deck stepped the inputs 2 ns into a hold, after the gate had come down, and stress_switch judges the gate of MS against the held node only.

## Bench

benches/stress_edge.sp ramps the supply with the clock running and swaps the inputs between 1.0 V and 0.2 V from 50 ohm with 1 ns edges on every falling clock edge from 230 ns. The swaps start 1 ns, 0.5 ns and 0.25 ns before the edge, at the edge, and 0.25 ns, 0.5 ns and 1 ns after it, two edges at each start time so that each side sees a falling input at each. The stress bench scans every device of the normal-mode top level (`python3 benches/stress.py stress_edge`), and the row stress_edge holds every device outside the kit's standard cells to 1.4 V at 1.32 V.

## Fix

- dis is now the OR of h and t3 in the clock generator, so the discharge starts on the same edge as trkb. MP still opens before MK conducts, because MD must first pull x from VDD to a threshold below it.
- gndp is now an inverter of t2. It rises two segments after dis in hold, as before the change, because a gate that falls earlier with the bottom plate still at vin put 1.43 V across MP at every hold edge (p against g, ss_cold). In track it still falls at t2, between dbl and dis.
- MB is 2 um wide instead of 1 um, so that the bottom plate follows a falling input closely enough to keep w within 1.4 V of it.

The clock generator's block bench now checks that trkb and dis both rise before gndp, and no longer that dis follows trkb.

## Attempts

Scratch runs of a copy of the bench with start times every 0.25 ns from 1 ns before to 1 ns after the edge, with signoff's headers at 1.32 V, on copies of the extracted netlists of commit c2e2e27 edited device by device:

| Edit | Largest, ss 85 C | Largest, ss_cold | Largest, tt | Largest, ff_hot |
|---|---|---|---|---|
| none | 1.616 V, MS gate to vin | 1.582 V, MS | 1.522 V, MS | 1.458 V, MS |
| 1. dis from h | 1.443 V, MB gate to vin (MS 1.396 V) | not run | 1.391 V, MB | 1.372 V, trim select inverter |
| 2. as 1, and MB 2 um | 1.387 V, MB | 1.432 V, MP p against g, every hold edge | 1.380 V | 1.372 V |
| 3. as 2, and gndp from t2 on both inputs of its NAND | 1.448 V, the NAND's series node | 1.500 V, the same | 1.455 V, the same | 1.414 V, the same |
| 4. as 2, and gndp the AND of t1 and t2 | 1.387 V, MB | 1.391 V, trim select inverter | 1.380 V | 1.372 V |

Edit 4 met the limit but let gndp fall together with dbl on the track edge. The inverter of t2 keeps both edges of gndp in order.

## Runs

Largest voltage on any device outside the kit's cells over stress_edge at 1.32 V on the extracted blocks (`signoff sim signoff/cabhold.toml stress_edge --at vdd=1.32`, and scratch runs with signoff's headers for the two crossing corners, whose figures before the fix come from the copy with start times every 0.25 ns):

| Corner | Before (commit c2e2e27) | After |
|---|---|---|
| tt | 1.522 V, MS gate to vin | 1.380 V, trim select inverter (MS 1.311 V) |
| ss_cold | 1.582 V, MS gate to vin | 1.391 V, trim select inverter (MS 1.340 V) |
| ff_hot | 1.458 V, MS gate to vin | 1.372 V, trim select inverter (MS 1.290 V) |
| ss, 85 C | 1.616 V, MS gate to vin | 1.387 V, MB gate to vin (MS 1.358 V) |
| ff, -40 C | 1.442 V, MS gate to vin | 1.381 V, trim select inverter (MS 1.279 V) |

Faster input edges at the hold edge are out of reach with this edge order: the gate must still fall from vin + k·VDD once MP has opened, while a 0.2 ns edge drops the input by 0.8 V before the discharge can follow. A scratch copy of the bench with 0.2 ns edges starting 0.5 ns before to 0.5 ns after the edge gave 1.642 V at tt, 1.639 V at ss 85 C and 1.552 V at ff_hot on MS, gate to vin, on the extracted blocks after the fix. The datasheet therefore asks for input edges of at least 1 ns around the falling edge of clk.
