# Slower gate rise at ss_cold after the stress fixes

The function bench prints the time from trk rising to the switch gate reaching vin + 0.8 VDD at vin = 1.0 V, which should be at most 2 ns (design review R1). After the stress fixes it gives 2.21 ns at ss_cold and 1.08 V (commit a975978), against 1.85 ns before (commit 0c1a5ab). It is 1.03 ns at tt and 0.76 ns at ff_hot, and the function row is met at ss_cold (0.55 LSB), because the track phase is 23.4 ns long.

A short deck of the normal-mode top at ss_cold and 1.08 V with vin = 1.0 V gave these times from trk to the target on the fourth track edge:

| Variant | Gate rise |
|---|---|
| before the stress fixes (0c1a5ab) | 1.85 ns |
| after (3231d00) | 2.20 ns |
| after, with MLPP and MLWN back at 0.3 um | 2.12 ns |
| after, with MG back at 2 um | 2.17 ns |

So the wider latch pull-downs cost about 0.08 ns and the slower bottom-plate ground little. Most of the rest comes with the reworked clock generator: the top plate starts each track about 20 mV lower (1.04 V against 1.06 V at 1.08 V supply), and the gate settles at 1.88 V instead of 1.91 V, only 20 mV above the target, so a small loss of boost moves the crossing a long way. Where the boost charge is lost has not been found yet. This stays open until the gate rise is back under 2 ns at ss_cold.
