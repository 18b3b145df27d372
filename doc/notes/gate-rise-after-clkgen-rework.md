# Slower gate rise from stiffer doubler drivers

The function bench prints the time from trk rising to the switch gate reaching vin + 0.8 VDD at vin = 1.0 V, which should be at most 2 ns (design review R1). During the stress fixes it grew from 1.85 ns (commit 0c1a5ab) to 2.21 ns at ss_cold and 1.08 V (commit a975978). The function row was still met there (0.55 LSB), because the track phase is 23.4 ns long.

A short deck of the normal-mode top at ss_cold and 1.08 V with vin = 1.0 V gave these times from trk to the target on the fourth track edge:

| Variant | Gate rise |
|---|---|
| before the stress fixes (0c1a5ab) | 1.85 ns |
| after, with 2.4/4.8 um drivers on trk, trkb, dbl and dblb (3231d00) | 2.20 ns |
| the same, with MLPP and MLWN back at 0.3 um | 2.12 ns |
| the same, with MG back at 2 um | 2.17 ns |
| the same, with the old clock generator | 1.93 ns |
| the same, with every phase on a 1.6/3.2 um driver | 1.87 ns |
| the same, with 2.4/4.8 um drivers on dbl and dblb only | 2.26 ns |
| the same, with 2.4/4.8 um drivers on trk and trkb only | 1.85 ns |

The stiffer doubler drivers were the cause. With them the top plate started each track about 20 mV lower and the gate settled 30 mV lower, only 20 mV above the target, so the crossing moved a long way. dbl and dblb are back on 1.6/3.2 um drivers (commit be57b3c), and only trk and trkb keep the stiffer ones.
