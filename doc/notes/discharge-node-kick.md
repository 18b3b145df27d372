# Discharge node kicked above VDD by dis

With the larger stress peaks fixed, the worst device of the normal-mode stress runs is the discharge pull-down of the bootstrapped switch: MD and MDF see up to 1.419 V from drain to source at ff_hot, 1.409 V at tt and 1.402 V at ss_cold (1.32 V, commit 3231d00). The node x below the cascode sits at VDD through MXU in track. When dis rises at the hold edge, it turns MXU off and MD on, and its edge reaches x through both gates' gate-drain caps before MD and MK draw x down, so x rises about 0.1 V above VDD for some 50 ps.

## Fix

One-suspect runs of the hold stress deck at ff_hot and 1.32 V separated the coupling path. MXU at 0.15 um instead of 0.5 um left x's peak at 1.411 V, so MXU's charge does not set it. MD at half width (0.3/1.2 um) lowered it to 1.376 V, so the kick comes through MD's gate, whose 0.6 by 1.2 um area couples dis's edge onto x before the channel conducts.

MD is now 0.3/0.6 um. Its W/L, and so its current, is that of 0.6/1.2 um, with a quarter of the gate area. In the same run x peaks at 1.337 V, and the switch gate crosses 1.8 V, 1.0 V and 0.5 V within 30 ps of the times with the old MD (780.58, 780.87 and 781.47 ns against 780.61, 780.87 and 781.46 ns), so the discharge keeps its shape. The runs are on the schematic, on a copy of the stress_hold deck of the working tree after commit 5f0b86c.
