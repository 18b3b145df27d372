# Whole-IP operating point and run time

The first deck that held the controller, the clock generator and the core together did not find an operating point. Newton from the start ended in NaN on the clock inverter's output at ss_cold, and gmin stepping, source stepping and the transient start all failed, so no bench ran. The floating nodes of the core (the boost capacitor's plates, the floating latch, the doubler nodes) and the powered-down reference of the test buffer have no DC path except through off devices, which leaves the matrix near singular.

The same deck with the default sparse solver took 378 s of CPU for 200 ns at tt, eleven times the 34 s of the normal-mode variant without the controller. With the sparse solver the factorisation of the matrix that the controller's 1,600 transistors make was the cost, and KLU took the same 200 ns in 74 s. With KLU, device evaluation is the cost: `rusage` on 100 ns of the function deck at tt gave 90 s of matrix load out of 98 s of analysis, 1,623 accepted time points and 6,055 iterations.

The sign-off options are now `method=gear reltol=1e-4 noopiter rshunt=1e11 klu`. They go straight to gmin stepping, place 100 Gohm from every node to ground and use KLU. With KLU the operating point converged at tt, ss_cold (1.08 V and 1.32 V) and ff_hot with a shunt of 100 Gohm but not with 1 Tohm. The shunt draws 10 pA at 1 V, which moves a held node by 10 uV in 1 us, 200 times below the droop limit.
