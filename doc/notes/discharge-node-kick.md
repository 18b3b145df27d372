# Discharge node kicked above VDD by dis

With the larger stress peaks fixed, the worst device of the normal-mode stress runs is the discharge pull-down of the bootstrapped switch: MD and MDF see up to 1.419 V from drain to source at ff_hot, 1.409 V at tt and 1.402 V at ss_cold (1.32 V, commit 3231d00). The node x below the cascode sits at VDD through MXU in track. When dis rises at the hold edge, it turns MXU off and MD on, and its edge reaches x through both gates' gate-drain caps before MD and MK draw x down, so x rises about 0.1 V above VDD for some 50 ps.

This has not been fixed. x's capacitance and MD's current set the gate's fall rate, which is being tuned for the function and sfdr rows, so it is left to that work. A slower rise of dis, or a smaller MXU, are the fixes to be tried.
