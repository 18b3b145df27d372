# Track start after a skipped period

The clock generator's block bench (benches/blocks/cabhold_clkgen_tb.sp) checks that the track phase after a period skipped with samp_en low starts within 2 ns of clk rising (`skip_ok`). The skip itself works: the track phase after it starts exactly as late as every other one. The check fails because every track phase at the slow corners starts more than 2 ns after clk rises, since trk rises at the end of the track edge's sequence (stp, dbl, gndp, dis, then trk), four delay-line segments after the hold line h falls.

| Run | Corner | Track start after clk rises | Track phase |
|---|---|---|---|
| crossings, ea6087a | ss, 1.08 V, 85 C | 2.06 ns | 23.51 ns |
| crossings, ea6087a | ss, 1.08 V, -40 C, fast passives | over 2 ns (check missed) | 23.55 ns |
| scratch config with the sign-off corners, 2dea991 | ss_cold | 2.13 ns | |
| the same, t4 segment without its two MIM loads | ss_cold | 2.05 ns | |
| crossings bench, t4 segment without its two MIM loads | ss, 1.08 V, 85 C | 1.98 ns | 23.58 ns |

The track phase lasts at least 23.5 ns in every run against the budget of 22 ns, so the sampling is not short of time. Dropping the t4 segment's loads, the one change that leaves the hold edge alone, took 80 ps off the start and narrowed the gap between dis and trk at ff, 1.32 V, -40 C to 0.18 ns, but it still missed the 2 ns check at ss_cold. Meeting it there would need a shorter track sequence, with new gaps checked at every corner and every row of the whole IP run again. That was not done, so the design keeps its t4 loads and the case stays open in signoff/pending. The scratch runs were made with `signoff sim` on a copy of the crossings configuration holding the sign-off corners, and are not part of CI.

## On the drawn layout

The extracted clock generator is slower than its schematic, because each slow node of the delay line carries about 2.2 fF of wiring (doc/notes/clkgen-layout-wire-load.md), so the block's own row clkgen_skip (signoff/cabhold_clkgen.toml) now misses at ss_cold. Times are from the clk edge at 100 ns, which the kit inverter delays by about 0.1 ns.

| Attempt | View | Track start at ss_cold | at tt |
|---|---|---|---|
| 1. t4 segment without its two MIM loads (above) | schematic | 2.05 ns | |
| 2. the layout reworked four times for less wire load on the delay line, from one row to two rows with each cap at its slot | extracted | 2.57 ns | 2.10 ns to 1.55 ns |
| 3. the drawn layout with the t4 segment's two MIM loads left out, in a scratch copy of commit 7f39b6d | extracted | 2.45 ns | 1.48 ns |
| the design as kept, with trk's damping cap (commit 7f39b6d) | extracted | 2.58 ns | 1.55 ns |

None of the three attempts meets the check at ss_cold, and the best, attempt 3, misses it by 0.45 ns while shortening the gap between dis and trk in track. The track phase still lasts 23.0 ns at ss_cold against the budget of 22 ns. Meeting the check would need a shorter track sequence, so the design keeps its t4 loads, the check is not relaxed, and the row stays in signoff/pending with 2.58 ns at ss_cold.

With gndp taken from t2 alone (doc/notes/input-step-at-hold-edge.md), t3 drives one gate fewer. The track phase then starts 2.55 ns after clk rises at ss_cold on the extracted layout (1.53 ns tt, 1.05 ns ff_hot, `signoff run signoff/cabhold_clkgen.toml`), and on the schematic 1.95 ns at ss, 1.08 V, 85 C and 1.90 ns at ss, 1.08 V, -40 C with fast passives, which meets the check at both crossings (`signoff sim benches/crossings.toml clkgen`, outside CI).
