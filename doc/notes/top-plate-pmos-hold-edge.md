# Top-plate PMOS at the hold edge

The top-plate PMOS MP (source and well on t, drain on g) saw 1.428 V from drain to source at ss_cold and 1.32 V (stress_hold, 731.5 ns, commit 0c1a5ab). The peak is on the hold edge, between the gate discharge and the grounding of the bottom plate. Once the latch has opened MP, t stays at vin + k VDD (2.09 V at vin = 1.0 V) until gndp grounds b, while g falls through the cascode at about 2.2 V/ns. gndp rose 0.86 ns after dis, by which time g had fallen to 0.72 V, and t - g peaked just as b began to fall.

## Fix

The clock generator's rework (clkgen-slow-stage-overshoot.md) now takes dis from the first tap and gndp from the fourth, which brings gndp 0.71 ns after dis at ss_cold and 1.32 V (1.21 ns at 1.08 V, 0.47 ns at ff_hot), still after the switch has cut off at every corner. The slower bottom-plate ground of latch-lags-bottom-plate.md spreads the fall of t over about 0.4 ns, so t comes down while g is still above 1 V.

MP's hold-edge peak is gone. Its largest figure now comes about 1 ns after clk rises, on the track edge, and once during the read's supply ramp (1.32 V, commit 3231d00, schematic):

| Corner | MP drain to source | Run and time |
|---|---|---|
| tt | 1.345 V | stress_read, 1555.8 ns, track edge |
| ss_cold | 1.364 V | stress_read, 382.6 ns, during the ramp |
| ss_cold | 1.344 V | stress_hold, 706.0 ns, track edge |
| ff_hot | 1.344 V | stress_read, 1555.7 ns, track edge |

## After the narrower switch

With the switch at 3.4 um (fast-corner-linearity.md) the gate node carries less capacitance, so the current-limited pull-down brings g down about twice as fast, and the hold-edge peak came back: the whole CI run on commit 588afcf gave 1.510 V from drain to source at ss_cold and 1.32 V (t − g 1.448 V in stress_hold and stress_track at 731.3 ns). Two cures were run on that commit's netlists at ss_cold and 1.32 V, outside CI:

| Edit | t − g, stress_hold | t − g, stress_track | function ss_cold | function ff_hot |
|---|---|---|---|---|
| none | 1.448 V | 1.448 V | 0.342 LSB | 0.517 LSB |
| gndp from taps t2 and t3 | 1.346 V | 1.346 V | 0.342 LSB | 0.517 LSB |
| MD 0.3 um wide | 1.330 V | 1.330 V | 0.618 LSB | 0.783 LSB |

gndp now comes from t2 and t3, one delay segment (about 0.3 ns) earlier, which follows the faster gate fall. The slower pull-down would have given back part of the linearity. With the earlier gndp, sfdr at ff_hot gave 66.5 dB, stress_discharge 1.340 V at ss_cold, and the clock generator's bench kept its hold and track edge order at ss and ff with 1.08 V and 85 C.
