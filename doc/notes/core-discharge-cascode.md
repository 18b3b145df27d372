# Discharge cascode overstressed at the hold edge

With a minimum-length cascode (12 um, 0.13 um) and a 0.6 um pull-down, the switch gate fell from 2.2 V to 0 V in 0.4 ns and the cascode saw 1.58 V drain to source at tt, 1.32 V. The cascode only conducts once the node below it is a threshold under VDD, and a 0.13 um device at 0.85 V source bias needs about 0.55 V of gate drive to carry the discharge current.

The cascode is now 0.3 um long, where the kit's reverse short-channel effect gives about five times the current of a 0.13 um device at 0.45 V of gate drive, and the pull-down is a 0.3 um by 1 um device that limits the current to about 60 uA. The gate now falls at about 1.5 V/ns and the node below the cascode stays near 0.9 V until the gate has come down, so the cascode sees about 1.33 V at tt. A strong pull-down on the same node, switched by dbl, finishes the discharge once the gate is below 1 V, because the current-limited tail alone left the gate at 0.7 V two nanoseconds into the hold and let an input step reach the held node.

The cascode was later widened to 20 um with four fingers, and the current-limited pull-down went to 0.3 um by 1.2 um (about 50 uA), which gave 1.23 V at tt and 1.335 V at ss_cold on the one-side bench. That pull-down turned out too slow for the function bench (see function-late-cutoff.md) and is now 0.6 um by 1.2 um. The stress_track run at tt and 1.32 V with the wider pull-down gave 1.224 V on the cascode against 1.217 V before, because the node below the cascode sits a threshold under VDD whatever the current.
