# Trim runs of four cycles

Each trim run starts the normal-mode top level (`cabhold_normal`) from its operating point at zero differential input and reads the held difference 20 ns after a falling clk edge. The runs used to last 15 cycles and average the last five holds. Since commit 8b4beaa each run lasts four cycles and reads the fourth hold (edge 3, at 200 ns) alone, which cuts the simulated time of a trim seed from 3,750 ns to 1,000 ns at a corner away from typical.

## Settling record

The record comes from one scratch copy of the project outside CI, with the circuit of commit 84da870 (the same core and clkgen as 0c1a5ab). Its trim.py ran 15 cycles at the corner only, for codes 0 and +8, and printed the held difference at every hold. It ran through `signoff sim signoff/cabhold.toml trim --corner CORNER --samples 2` on the schematic, and the table gives mismatch seed 1. Values are the held difference P minus N in mV, and the last two columns compare a single hold with the mean of holds 10 to 14, the old reading.

| Corner | Code | Hold 0 | Hold 1 | Hold 2 | Hold 3 | Mean of holds 10 to 14 | Hold 3 minus mean | Spread of holds 10 to 14 |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 0.6487 | -0.0140 | -0.0826 | -0.0774 | -0.0766 | -0.8 µV | 0.2 µV |
| ss_cold | +8 | 3.8700 | 3.2081 | 3.1403 | 3.1447 | 3.1456 | -0.9 µV | 1.5 µV |
| tt | 0 | 0.3622 | 0.1058 | -0.1276 | -0.1277 | -0.1274 | -0.3 µV | 0.1 µV |
| tt | +8 | 3.6029 | 3.3462 | 3.1128 | 3.1130 | 3.1129 | +0.1 µV | 0.3 µV |
| ff_hot | 0 | 0.0167 | -0.1654 | -0.1653 | -0.1654 | -0.1653 | -0.1 µV | 0.2 µV |
| ff_hot | +8 | 3.2794 | 3.0974 | 3.0969 | 3.0974 | 3.0973 | +0.0 µV | 0.9 µV |

The first holds carry the start from the operating point: the trim steps and the boost capacitors charge for the first time. ss_cold is the slowest to settle, and its hold 2 is still 6 µV off, so the fourth hold is the first one that can be read there. At hold 3 every corner lies within 1 µV of the old reading. That is below 0.3 % of the 0.4 mV unit step, so it moves neither the code found at typical nor the residual against the specification's 0.8 mV, and it moves the unit step (trim_step, 0.3 to 0.5 mV) by about 0.1 µV.

If you change the trim array, the clock generator or the switch, run the scratch record again before you trust four cycles.
