# Switch still on when the input moves

The function bench changes the input 2 ns after each sampling edge. Its first complete runs gave 4.7 LSB at tt and 178 LSB at ss_cold, and the error sat almost all on the level with 1.0 V on one side. At that level the gate must fall furthest before MS cuts off, and with the 50 uA pull-down the gate was still above vin + VT when the input stepped from 1.0 V to 0.2 V at ss_cold (1.08 V, -40 C), so the held node followed the input for a few hundred picoseconds. Moving the step to 5 ns into the hold in a diagnostic copy of the deck removed that error and left a plain gain error of -0.28 % at tt (2.0 LSB at the ends of the range).

The pull-down MD is now 0.6 um wide, which doubles the gate's fall rate, and the cross-coupled caps are 2.0 um squares in place of 1.4 um to cancel the remaining gain error. The runs below used the normal-mode top level (controller replaced by tie cells) with the function bench's stimulus, outside CI, on commit 7ebc60c's netlists with the two edits applied.

| Corner | Before (LSB) | 0.6 um pull-down, 2.0 um caps (LSB) | Gain at 0.8 V after |
|---|---|---|---|
| tt | 4.66 | 0.64 | -0.12 % |
| ss_cold | 177.6 | 0.48 | +0.09 % |
| ff_hot | 2.84 (whole IP) | 3.49 | -0.68 % |

ff_hot still misses the 2 LSB limit of the function row, and the row stays in signoff/pending. The gain moves by 0.8 % from ss_cold to ff_hot, so a fixed cross-coupled cap cannot centre all three corners within 2 LSB. Where that spread comes from (charge injection against the body effect, or overlap against the hold cap) has not been separated yet.

The same edits cost SFDR at ff_hot, where the first cut had only 0.01 dB of margin. The sfdr deck at ff_hot on the normal-mode top level, outside CI, gave:

| Gate pull-down | Cross-coupled caps | SFDR at ff_hot | function at ff_hot |
|---|---|---|---|
| 0.3 um | 1.4 um | 62.01 dB | 2.84 LSB (whole IP) |
| 0.6 um | 1.4 um | 60.53 dB | 3.75 LSB |
| 0.6 um | 1.7 um | 59.92 dB | 3.63 LSB |
| 0.6 um | 2.0 um | 59.23 dB | 3.49 LSB |

The 0.6 um pull-down with 2.0 um caps is kept, because it meets the function row at tt and ss_cold, and the sfdr row at ff_hot stays in signoff/pending with the function row.
