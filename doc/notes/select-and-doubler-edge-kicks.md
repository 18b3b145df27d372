# Edge kicks on lightly loaded inverters and on dblb

With the hold gate and the discharge node fixed, the stress runs at ss_cold and 1.32 V still found four nodes just past a rail, each the output of an inverter whose input edge was faster than the output could follow:

| Node | Device, pair | Peak | Run |
|---|---|---|---|
| selp_b (test mux) | MINp, drain to source | 1.515 V | stress_read |
| samp_en_b (clock generator) | MNhs, drain to source | 1.462 V | stress_read |
| testbuf power-down gates | MPU1, MPU2, gate to source | 1.433 V | stress_read |
| dblb (clock generator) | MNdblbo, drain to source | 1.412 V | stress_track |

The first three come from the controller's outputs. The top levels loaded selp, seln, samp_en and buf_en with nothing but the gates that they drive, so their edges took about 20 ps, and a minimum inverter with only a pass gate as load was kicked 0.19 V past VDD through its gate-drain capacitance. The route from the controller to the mux, the buffer and the clock generator is tens of microns long, so cabhold_wires now gives each of these four nets 5 fF, as it does the other nets between blocks. The mux's select inverters also carry a 1.3 um cap_cmim each (CSp, CSn), as the clock generator's restoring inverters do. With both, the test read gave 1.423 V on MINp before the caps and no mux device among the eight worst after them.

dblb rises to 1.41 V at the hold edge, because dbl rises and d1 with it at the same moment, and the doubler's coupling through CD2 lifts dblb before its driver turns. A 4 um cap_cmim on dblb (Cdblb) lowered the peak to 1.368 V in a copy of the stress_track deck at ss_cold, and delays dblb's fall by 24 ps. The doubler's peak on d1 fell from 2.149 V to 2.099 V, and the top plate's peak did not move.

Every figure is from the schematic, on the working tree after commit 5f0b86c.

## stp and the trim array's select NANDs

On the extracted core the stress runs at ss_cold found the trim array's select NAND output stp_pb 0.11 V below ground on stp's falling edge (1.438 V from drain to source on the NAND's PMOS, stress_read), and 0.11 V above VDD on the rising edge. The schematic had hidden it behind an estimated wire load on the neighbouring net. In copies of the stress_hold deck on the extracted core, a 2 um cap on stp_pb in place of the 1.3 um one left 1.401 V, and a weaker stp driver helped more: 1.2/0.6 um gave 1.410 V and 0.6/0.3 um gave 1.393 V, with stp still falling from 1.0 V to 0.3 V in 76 ps. stp only switches the trim gates about 3 ns after the switch is off, so its driver is now 0.6/0.3 um and the cap stays as drawn.

## Still open: trk on the extracted core

The drawn core's larger latch kick caps (CKW 4 um) couple the latch's flip at the track edge back into trk, and in the whole CI run on commit ff6ff0e the trk driver's NMOS sees 1.410 V from drain to source at ss_cold and 1.32 V (trk 0.09 V above VDD). The t7 tap driver is at 1.400 V at tt. With trk's and trkb's drivers at 3.2/6.4 um instead of 2.4/4.8 um, a stress_track run at ss_cold gave 1.403 V, so the stiffer drivers were not kept: they change the trkb-to-trk skew that the latch's flip depends on (doc/notes/core-latch-track-skew.md) for 7 mV. A damping cap on trk would slow the edge that kicks w and is the next thing to try, with the core bench at ff_hot rerun after it. The stress row stays missed on the controller's cells in any case (doc/notes/ctrl-cells-stacked-nodes.md).
