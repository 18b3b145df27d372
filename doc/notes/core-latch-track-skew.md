# Switch latch stays in hold when trkb leads trk

The core's own bench (benches/core.sp) drives the phases through kit inverters (sg13g2_inv_2) with the clock generator's gaps at tt. At ff_hot it gave a tracking error of 125.5 LSB, while tt gave 0.00006 LSB and ss_cold 0.00013 LSB (schematic, commit 915d294). In every track phase at ff_hot both switch gates stayed near 1.2 V whatever the input, so the switches were never boosted and holdp reached only 0.804 V of 1.0 V by the end of the track phase.

## Cause

At the track edge the bench lowers trkb 70 ps before it raises trk, as the clock generator does at tt (67 ps in its block bench). The trkb kick through CKP pulls p low first, so MP connects the charged top plate to a gate that MK has lifted only to 0.33 V. The top plate falls by 0.28 V and drags b and w below ground through CB (b at −0.27 V and w at −0.18 V, 1.2 ns after the track reference). The trk kick through CKW then lifts w only to 0.47 V, and the latch falls back to its hold state. When both kicks arrive close together, w is lifted before b has been pulled down and the latch flips.

Runs at ff_hot with the tt gaps, changing one thing at a time (side P, track phase after the step):

| Change | trkb ahead of trk | Latch flips | Gate in track |
|---|---|---|---|
| none | 70 ps | no | 1.21 V |
| trkb edge moved | 60 ps | yes | 2.11 V |
| trkb edge moved | 50 ps | yes | 2.11 V |
| trkb edge moved | 40 ps | yes | 2.11 V |
| trkb edge moved | 20 ps | yes | 2.11 V |
| sg13g2_inv_4 on trk and trkb | 70 ps | yes | 2.11 V |
| every gap taken from the ff_hot column | 50 ps | yes | 2.09 V |

The clock generator's block bench gives 47 ps at ff_hot and 1.32 V (track_trkb 0.779 ns, track_trk 0.827 ns, netlists of commit 5f0b86c), so the whole IP flips its latches there, with 15 to 20 ps of margin against this bench's inverters. Its output drivers (2.4/4.8 um) are stiffer than sg13g2_inv_2, which adds some margin that has not been measured.

## Fix

The kick and boost caps were resized when the core was drawn (doc/notes/latch-kick-after-extraction.md): CKW is now 4 um, CKP 6 um, CD1 and CD2 4 um and CB 20.5 um. On the extracted core the bench gave 0.00006 LSB at tt, 0.00013 LSB at ss_cold and 0.00026 LSB at ff_hot, with the same 70 ps lead of trkb (merge commit 2154dd1). Which of the resized caps makes the latch flip there was not separated. The stress rows must be rerun on the resized caps.
