# Floating latch lags the grounded bottom plate

The stress run at tt and 1.32 V found 1.765 V from p to b in the bootstrapped switch, on MLWN's gate and MLPN's drain, at the hold start after a track at vin = 1.0 V (981.4 ns in stress_track). When gndp turns MG on, b falls from 1.0 V to 0.08 V in about 60 ps and the top plate t follows it through CB. The latch node p, which sits at t in hold, follows only through MLPP (0.3 um), while the 4 um kick cap CKP ties it to trkb. p is still at 1.84 V when b reaches 0.08 V, and settles to t about 1 ns later. At ss_cold the same edge gave 1.788 V (stress_hold, commit 0c1a5ab).

## Fix

The bottom plate is now grounded more slowly and both latch pull-downs are wider, so that p follows t and w follows b:

| Device | Before | After |
|---|---|---|
| MG | 2 um | 0.5 um (b falls over about 0.4 ns) |
| MLPP | 0.3 um | 0.6 um |
| MLWN | 0.3 um | 0.5 um |

The latch must still be flipped by the kick caps on both clock edges, which bounds the widths. These variants were run on stress_track or stress_hold at 1.32 V:

| MG | MLPP | MLWN | Result |
|---|---|---|---|
| 2 um | 1.2 um | 1.2 um | latch no longer flips at ss_cold, MS barely turns on |
| 0.5 um | 1 um | 1 um | met at ss_cold, but the latch no longer flips at tt after an input step |
| 0.5 um | 0.3 um | 0.3 um | 1.48 V p to b at tt |
| 0.5 um | 0.6 um | 0.5 um | flips at every corner, latch at most 1.37 V |

The slower ground does not move the sampling instant, because MB is already off and MP already open when gndp rises, so b only carries t down.

Largest stress on the four latch devices over the track, hold and read runs at 1.32 V (commit 3231d00, schematic):

| Corner | Peak | Device and pair | Run and time |
|---|---|---|---|
| tt | 1.356 V | MLPN drain to source (p to b) | stress_track, 831.2 ns |
| ss_cold | 1.370 V | MLPN drain to source (p to b) | stress_track, 681.4 ns |
| ff_hot | 1.332 V | MLPN gate to drain | stress_read, 1555.8 ns |


## After the core was drawn

The drawn core's CKP is 6 um (doc/notes/latch-kick-after-extraction.md), so p carries about 60 fF to trkb, and the latch PMOS MLPP, which pulls p down after t, fell behind again: the whole CI run on commit ab1f924 gave 1.413 V gate to source on MLWN (p against b) at ss_cold and 1.32 V, on the extracted core. In copies of the stress_hold deck on that extracted core, p against b peaked at 1.408 V as drawn, at 1.330 V with MLPP at 1.2 um, at 1.369 V with CKP at 5 um, and at 1.350 V and 1.333 V with MG at 0.35 um and 0.25 um. A wider MLPP kept the latch from flipping in the core bench at ff_hot with trkb 70 ps ahead of trk (145 LSB), so MG, which is off in track, is now 0.3 um, and the latch sizes are unchanged. On the re-extracted core the core bench gave 0.00026 LSB at ff_hot, function 1.017 LSB at ff_hot and sfdr 66.67 dB at ff_hot, and the stress run at ss_cold no longer lists a latch device among its worst.
