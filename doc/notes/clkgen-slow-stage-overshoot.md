# Overshoot of the slow delay stages

The stress run at tt and 1.32 V found t6_u at 1.525 V and t5_u at 1.51 V, 0.2 V above VDD, and the same nodes 0.15 V below ground on the other edge. These are the outputs of the current-starved stages of the delay line (0.5 um long devices loaded by a small MIM cap). When the stage's input switches quickly, the gate-drain overlap of the slow driver couples about 15 % of the input step onto its output before the driver can respond. The driver's off NMOS then has 1.52 V from drain to source, and the next stage's gate sees the same.

The NAND that makes stp shows a smaller effect on its series node (stp_g to stp_x, 1.49 V), where the lower device's drain is pulled below ground when its gate falls.

The overshoot is the ratio of the overlap cap to the node's total cap. For a fixed delay that ratio scales with the driver's channel length, so the fix to be tried is a 0.13 um driver with about four times the MIM load, which brings the overshoot near 50 mV. This has not been simulated yet, and the stress row stays in signoff/pending until it is.
