# Odd-order error at the fast corner

The function bench gave 3.49 LSB at ff_hot against 2 LSB, with antisymmetric level errors (∓1.16 LSB at ±0.4 V, ∓3.49 LSB at ±0.8 V), and sfdr gave 59.2 dB there against 62 dB, set by HD3. Both come from one static mechanism: the charge that the switch leaves on its held node depends on vin, and far more so at ff_hot than at the other corners.

## Runs

Every run below used the function bench's stimulus on the normal-mode top level (tie cells in place of the controller) with the landed netlists of commit 0c1a5ab, each edit applied to a scratch copy of the core netlist, one ngspice thread per run. The per-side figure is the held node minus its DC input at the end of the level's last hold.

Held error of side P at ff_hot, before any change:

| vinp (V) | 0.2 | 0.4 | 0.6 | 0.8 | 1.0 |
|---|---|---|---|---|---|
| holdp − vinp (mV) | −13.64 | −16.99 | −18.40 | −18.81 | −19.09 |

The pedestal of one side grows by 4.8 mV from 0.2 to 0.6 V and by only 0.7 mV from 0.6 to 1.0 V. At ss_cold the same side moves from −16.45 to −15.69 mV, almost linearly, so the cross-coupled caps can cancel it there.

The edge times at the hold edge of the ±0.8 V level (vinp = 1.0 V, vinn = 0.2 V) at ff_hot show why. dis rises at 730.51 ns, gndp at 731.19 ns and dbl at 731.61 ns. The gate of side P falls from 0.6 V to 0.3 V above its source in 0.15 ns and is there at 731.08 ns. The gate of side N takes 0.50 ns over the same range and gets there at 731.63 ns, after gndp and with dbl. At vin = 0.2 V the gate crosses cut-off near 0.55 V, where the cascode MK is in triode and the current-limited pull-down MD has left saturation. The switch's own channel, which still exists at that overdrive at low vin, adds to the load on g. The low side therefore turns off on a slow slope, which sends more of its channel charge back to the 50 ohm source, and the share that reaches Cs depends on vin.

One suspect removed at a time, function at ff_hot:

| Run | Edit | error_lsb | Level error at +0.4 V (LSB) |
|---|---|---|---|
| base | none | 3.49 | −1.16 |
| no cross caps | CXP and CXN removed | 3.96 | −1.78 |
| fall rate halved | MD 0.3 um by 1.2 um | 2.19 | −1.15 |
| fall rate doubled | MD 1.2 um by 1.2 um | 2.32 | −0.60 |
| short pull-down | MD 0.15 um by 0.13 um | 2.87 | −0.88 |
| switch at half width | MS 5 um | 0.73 | +0.11 |

The cross-coupled caps are not the cause, since removing them makes the error larger. The fall rate moves the error both ways, because it also moves the low side's cut-off against the fixed gndp and dbl edges. Halving the switch removes most of the error, because it halves the channel charge and the switch's share of the capacitance on g, so the slope at cut-off depends less on vin.

Candidates run at every corner (function in LSB; the cascode figure is the largest g − x at ss_cold with a 1.32 V supply, 1.328 V before any change):

| Run | Edit | tt | ss_cold | ff_hot | MK at ss_cold, 1.32 V |
|---|---|---|---|---|---|
| c1 | MS 5 um, cross caps 1.4 um | 0.08 | 0.44 | 1.25 | |
| c4 | c1 with MD 0.3 um by 0.13 um | 0.22 | 0.44 | 0.48 | 1.376 V |
| c2 | MS 3.4 um, cross caps 1.15 um | 0.15 | 0.35 | 0.58 | 1.377 V |
| c7 | c2 with CB 17.9 um | 0.17 | 0.36 | 0.54 | 1.341 V |

A faster pull-down (c4) puts every cut-off ahead of gndp at ff_hot, but raises the cascode's stress toward the 1.35 V design target. A smaller switch raises the boost ratio k, because the gate node loses capacitance, and that too raised the cascode's stress (c2). c7 shrinks the boost cap with the switch, so k is unchanged (g − vin in track 1.136 V before and 1.136 V after, at ss_cold and 1.32 V).

sfdr with c1 and c7:

| Run | tt | ss_cold | ff_hot | Edge disturbance at ff_hot |
|---|---|---|---|---|
| before | 71.3 dB | 93.8 dB | 59.2 dB | 3.76 mV |
| c1 | | 85.7 dB | 63.6 dB | 1.66 mV |
| c7 | 87.3 dB | 75.8 dB | 66.4 dB | 1.06 mV |

## Fix

The switch MS is 3.4 um wide (two fingers) in place of 10 um, the boost cap CB is a 17.9 um square in place of 20 um so k stays near 0.86, and the cross-coupled caps are 1.15 um squares (2.2 fF), which scale with the switch's overlap. The differential gain is then within 0.1 % at every corner (+0.03 % tt, +0.07 % ss_cold, −0.10 % ff_hot).

The smaller switch has about 400 ohm at ss_cold with vin = 1.0 V, so the tracking time constant is about 0.45 ns against a 22 ns track phase, and its resistance curvature sets the lower SFDR at ss_cold. Droop did not follow the switch's width: `signoff sim signoff/cabhold.toml droop --corner ff_hot` on commit 212101d with these sizes gave 0.663 mV on side P against 0.605 mV before, so the held node's leakage is not set by the switch's channel alone.

The low side still turns off after gndp at ff_hot (731.46 ns against 731.19 ns with c7). What is left of that timing dependence is now small, because the channel charge is a third of what it was. A pull-down that stays in saturation down to 0.3 V would remove it, at the cost of cascode stress, and is not used.
