# Controller cells: floating nodes of series stacks

The test-read stress run that started from a DC operating point showed 1.7 to 1.8 V inside two of the controller's kit cells. The controller's own stress run (stress_ctrl) starts every supply from 0 V, holds rst_n low through a 200 ns ramp and then clocks the controller in test mode with a few shifted bits. It gives the same figures well after the ramp and the reset, so they are real for the kit's models and do not come from a false start.

| Cell | Device | Pair | Peak at ss_cold, 1.32 V | Time |
|---|---|---|---|---|
| X_160_ (sg13g2_nor3_1) | XP2 | drain to source | 1.824 V | 280.9 ns |
| X_145_ (sg13g2_or4_1) | XP3 | drain to source | 1.742 V | 330.9 ns |
| X_243_ (sg13g2_a22oi_1) | XN2 | drain to source | 1.608 V | 305.1 ns |
| X_168_ (sg13g2_a21o_1) | XN0 | drain to source | 1.604 V | 531.1 ns |
| Xclock_gate (sg13g2_lgcp_1) | XP6 | drain to source | 1.586 V | 280.1 ns |

Each peak comes just after a falling clock edge, when an input of a series stack rises while the device above it is already off. The node between them then floats, and the rising gate pushes it about 0.5 V above VDD (the NOR3's PMOS nodes net2 and net3), until the n-well junction would clamp it. At -40 C that junction does not conduct below about 0.6 V. The output then swings to ground, so the device next to the output sees the whole 1.8 V.

These figures are from commit 3231d00 on the schematic. At ff_hot the same NOR3 device gives 1.705 V at 280.6 ns. Every kit gate with two or more inputs has a series stack, and the kit's flops show the same effect (X_260_, sg13g2_dfrbpq_1, 1.584 V). The run of the controller alone takes 222 s of CPU at ss_cold.

## Three attempts with other cell choices

Each attempt synthesised the same RTL with a restricted cell set (Yosys, `abc -dont_use` and `dfflibmap -dont_use` in a scratch copy of the Yosys script that mapped the controller before it went through the OpenROAD flow) and ran the controller's own stress run (stress_ctrl) at ss_cold and 1.32 V on the schematic.

| Run | Cells | Worst device | Peak |
|---|---|---|---|
| CI run on 46a1306 | the flow's own choice (NOR3, OR4, A22OI and others) | X_160_ (sg13g2_nor3_1) XP2, drain to source | 1.824 V |
| 1 | inverters, two-input gates (NAND2, NOR2, AND2, OR2), flops | a NAND2's upper NMOS, drain to source | 1.703 V |
| 2 | as 1, with the drive-2 cells (_2) and sg13g2_dfrbpq_2 | a NAND2's upper NMOS, drain to source | 1.717 V |
| 3 | inverters and NAND2 only, flops | a NAND2's upper NMOS, drain to source | 1.669 V |
| signoff sim on 1b18ec7 | the OpenROAD flow's synthesis, with its clock tree and port buffers | X_168_ (sg13g2_and2_1) XN0 (upper NMOS of the input stack), drain to source | 1.667 V |

Taking the three- and four-input gates away lowers the peak by about 0.15 V, because a two-device stack has one floating node and is kicked once. A two-input gate still floats its series node whenever its inputs change in the wrong order, and the flops' own clocked stacks give about 1.59 V in every attempt. The larger cells of attempt 2 scale the gate and junction capacitances together, so their ratio, and the kick, stay the same.

The controller now goes through the kit's OpenROAD flow, whose synthesis chose other cells (189 in all, with AND2, O21AI, NOR4 and OR3 gates among them). Its stress bench at ss_cold and 1.32 V on commit 1b18ec7 gave 1.667 V on the upper NMOS of the AND2's input stack at 430.7 ns, followed by an O21AI (1.613 V), a NOR4 (1.602 V), an A21OI (1.596 V) and the clock gate (1.586 V). The same bench gave 1.595 V at tt (the same AND2) and 1.529 V at ff_hot (the O21AI's PMOS XP1). The flow's cells land where the restricted sets did, so the result below is unchanged.

The kick is set inside the kit's cells: the series node has no tie, and its junction to the well or substrate does not clamp it below about 0.5 V past the rail at -40 C. No choice among the kit's cells brings the controller under 1.4 V, so the stress row stays missed with 1.669 V as its best controller figure. Meeting it would need cells of the project's own with a tie on each series node (as the hold gate's MNhx in the clock generator), drawn and characterised for the flow, which the kit's stock flow does not support here. The controller keeps the flow's own cell choice, because the attempts change the row's figure but not its outcome.
