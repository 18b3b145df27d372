# Inputs at the rails

An overloaded driver can put either input anywhere from VSS to VDD. The stress run stress_rails (benches/stress_rails.sp) drives the core and the clock generator with one input at VDD and the other at VSS, swapped between holds, at 1.32 V. On the extracted core two devices of each switch then pass 1.4 V, while every device stays under it with the inputs in their 0.2 to 1.0 V range.

| Device | Pair | When | ss_cold | tt |
|---|---|---|---|---|
| MB, bottom-plate switch | drain to source | track edge, input at VDD | 1.556 V | 1.549 V |
| MK, discharge cascode | drain to source | hold edge, input at VDD | 1.536 V | 1.441 V |

## Causes

At the start of track MG has released the bottom plate, and MP joins the top plate to the switch gate. The boost capacitor shares its charge with the gate, so both of its plates fall by about 0.2 V and the bottom plate dips below ground until MB connects it to the input. MB then holds the input level from drain to source plus the dip, 1.32 + 0.23 V.

MK only conducts once the node below it is a threshold under VDD. Its drain is the switch gate at vin + k·VDD, so at turn-on it holds vin + k·VDD − VDD + VT, which passes 1.4 V once vin passes about 1.15 V.

## Attempts

Each attempt changed the same devices in a copy of the core's schematic netlist and of its extracted netlist, and reran stress_rails at ss_cold and 1.32 V (`signoff sim` with the cell's `extracted` key on the copies, on commit 020720a with the clock generator's schematic).

| Attempt | MK | MB | Worst |
|---|---|---|---|
| none | 1.536 V | 1.556 V | MB |
| 1. MK 0.5 um long (0.3 um drawn) | 1.488 V | 1.559 V | MB |
| 2. MK 1.0 um long | 1.401 V | 1.561 V | MB, and MG at 1.417 V |
| 3. an 8 um cap_cmim from each bottom plate to VSS, to hold the dip | 1.522 V | 1.737 V on MP and MB's latch | latch |

A longer cascode lowers its threshold and brings MK to the limit at 1.0 um, but nothing that leaves the track edge's order in place removes the bottom plate's dip, which keeps the boost voltage on the gate. Releasing the bottom plate after MP closes would short the input to ground through MB and MG at every track start. The case is out of reach with this switch and stays listed in signoff/pending under stress_own.

## Safe input range

The same run with the high input at 1.10, 1.15 and 1.20 V (scratch copies of stress_rails, on commit 020720a):

| High input | MK at ss_cold | at tt | Worst core device |
|---|---|---|---|
| 1.10 V | 1.342 V | 1.249 V | below the clock generator's eight worst, which reach 1.405 V |
| 1.15 V | 1.386 V | 1.293 V | below the clock generator's eight worst, which reach 1.406 V |
| 1.20 V | 1.430 V | 1.336 V | MB, 1.436 V at ss_cold and 1.429 V at tt |

With the supply at most 1.32 V, each input must stay between 0 V and 1.15 V. The datasheet gives this as the absolute-maximum input range.

## Steps inside the range

The 1.15 V limit came from steps 2 ns into a hold. An input that falls fast while the switch tracks pulls the source of the bottom-plate switch MB down faster than the boost capacitor's bottom plate follows through MB, so MB's gate, at the top plate, passes further above the input. Scratch runs on the extracted blocks of commit 6b9cbb0 at 1.32 V, each with the clock running from the supply ramp, clk from sg13g2_inv_2 and the inputs swapped between the two levels from 50 ohm (copies of benches/stress_edge.sp on the normal-mode top level, and of benches/stress_rails.sp for the steps in hold), give the largest voltage on any device outside the kit's cells:

| Levels | Edge | Start of each step | tt | ss_cold | ss, 85 C |
|---|---|---|---|---|---|
| 0 and 1.15 V | 1 ns | 1, 3, 6, 10, 15 and 20 ns after clk rises | 1.380 V | 1.392 V, MB | 1.419 V, MB |
| 0 and 1.15 V | 2 ns | 1, 3, 6, 10, 15 and 20 ns after clk rises | 1.380 V | 1.391 V | 1.381 V |
| 0 and 1.15 V | 2 ns | 1 ns before to 1 ns after clk falls | 1.380 V | 1.391 V | 1.397 V, MS at the next track start |
| 0 and 1.15 V | 0.2 ns | 2 ns into a hold | 1.380 V | 1.390 V | 1.3998 V, MS at the next track start |
| 0.2 and 1.0 V | 1 ns | 12 ns after clk rises | 1.380 V | 1.391 V | 1.380 V |

Where no device is named, the worst is the trim array's select inverter, which reaches the same level in every run. Steps between 0 and 1.15 V therefore need edges of at least 2 ns, and steps inside 0.2 to 1.0 V edges of at least 1 ns, which stress_edge also holds around the falling clk edge (doc/notes/input-step-at-hold-edge.md). The datasheet gives both as absolute-maximum ratings.
