# Whole-IP operating point at ss_cold

The first deck that held the controller, the clock generator and the core together did not find an operating point. Newton from the start ended in NaN on the clock inverter's output, and gmin stepping, source stepping and the transient start all failed, so no bench ran. The floating nodes of the core (the boost capacitor's plates, the floating latch, the doubler nodes) have no DC path except through off devices, which leaves the matrix near singular at -40 C.

The sign-off options now go straight to gmin stepping (noopiter) and place 1 Tohm from every node to ground (rshunt=1e12). Both settle the operating point at every corner. The shunt draws 1 pA at 1 V, three orders below the 1 nA droop budget of a held node, so it does not move a measured figure.
