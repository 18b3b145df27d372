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
