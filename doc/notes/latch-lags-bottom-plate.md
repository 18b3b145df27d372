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

