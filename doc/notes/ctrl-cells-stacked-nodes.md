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

These figures are from commit 3231d00 on the schematic. At ff_hot the same NOR3 device gives 1.705 V at 280.6 ns. Every kit gate with two or more inputs has a series stack, and the kit's flops show the same effect (X_260_, sg13g2_dfrbpq_1, 1.584 V), so the stress row stays missed until the controller's cells are chosen or drawn for it. The run of the controller alone takes 222 s of CPU at ss_cold.
