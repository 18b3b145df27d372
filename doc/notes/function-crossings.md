# Function misses at two crossings

The function bench misses its 2 LSB limit at two of the five crossings (doc/crossings.rst). Both misses are in the core, and neither was mended here, because the core is being changed at the same time. Each is listed in signoff/pending.

## Slow transistors, low supply, hot

At ss, 1.08 V and 85 C the function bench gives 47 LSB, all of it on the +0.8 V level (vinp at 1.0 V). That level is read 23 ns into the hold in which the input steps back to -0.8 V, 2 ns after the falling clock edge, and the held difference follows the input down by about 73 mV. It is the late cut-off of doc/notes/function-late-cutoff.md, which the 0.6 um pull-down fixed at ss_cold but not at this crossing.

Diagnostic runs of the function stimulus on the normal-mode top level (tie cells in place of the controller), outside CI, on commit 6b883dd's netlists, gave:

| Corner | Input step into the hold | Switch gate at the step | holdp between 731 and 753 ns | Error |
|---|---|---|---|---|
| ss_cold (ss, 1.08 V, -40 C) | 2.2 ns | 0.54 V | -15.7 mV | 0.48 LSB |
| ss, 1.08 V, 85 C | 2.2 ns | 0.92 V | -80.1 mV | 43.2 LSB |
| ss, 1.08 V, 85 C | 5.2 ns | -0.02 V | -15.9 mV | 0.22 LSB |

The gate of the P switch falls through 1.5 V at about the same time at both temperatures (1.6 and 1.8 ns after the edge), but its tail below 1 V is slower when hot. When the input drops to 0.2 V, the switch sees 0.72 V from gate to source at 85 C, against 0.34 V at -40 C. The threshold is lower when hot as well, so the switch conducts and drains holdp. The -15.8 mV of the other rows is the common pedestal of one side. The fix must bring the gate below about vin + VT for the lowest input (0.2 V) within 2 ns of the edge at this crossing, for example by starting the strong pull-down earlier, without giving up the stress margin of doc/notes/core-discharge-cascode.md.

## Fast transistors with slow passives, high supply, hot

At ff with res, cap and hbt wcs, 1.32 V and 85 C the function bench gives 2.55 LSB. The error is antisymmetric and grows with the level (±0.74 LSB at ±0.4 V, ±2.55 LSB at ±0.8 V), a differential gain of -0.47 %. This is the gain spread already listed for ff_hot (3.49 LSB on an earlier commit), and it will move with whatever fixes that row.

## After the narrower switch

Both misses are gone on commit 46a1306, with the switch at 3.4 um and the boost cap at 17.9 um (fast-corner-linearity.md). The gate node carries less capacitance, so the same pull-down brings the gate below vin + VT well within 2 ns at ss, 1.08 V and 85 C, and the smaller channel charge removed the gain spread. `make crossings` on that commit gave 0.226 LSB at ss, 1.08 V, 85 C and 0.264 LSB at ff with wcs passives, 1.32 V, 85 C (doc/crossings.rst).
