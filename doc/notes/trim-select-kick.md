# Trim side-select NAND kicked by stp

Once the clock generator's overshoot was removed, the worst device of the normal-mode stress runs at ss_cold and 1.32 V was the trim array's side select: 1.418 V from gate to source on SPI, whose gate stp_pb rose 0.1 V above VDD 3.5 ns into each hold (stress_track, commit 2fdf569). stp has a fast edge from a 1.6/3.2 um driver, and it reaches stp_pb through the gate-drain cap of the minimum NAND, whose output carries little else than the next inverter's gate.

stp_pb and stp_nb now carry a 1.3 um cap_cmim each (CSPB, CSNB). The side select drops out of the worst devices (stress_hold at ss_cold, 1.32 V, commit 3cc595f).
