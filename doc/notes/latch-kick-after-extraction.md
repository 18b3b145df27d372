# Bootstrap caps sized against the drawn wiring

The first extracted core failed the function bench at tt with errors of about 280 LSB. In every track phase after the second, the floating latch of the bootstrapped switch stayed in its hold state (w at b, p at t), so MB stayed off, MP never connected CB to the gate, and the gate reached only VDD less a threshold through MK. The schematic had no wiring load on w and p, and CKW (14 fF) and CKP (25 fF) were sized at about twice the device load. The drawn layout added about 11 fF on each of w and p, part of it between them, which cut the kick on w at the track edge to about 0.3 V while MLWN still held w at b.

The layout was changed first. The bootstrap devices are grouped by net, the small caps sit over their devices, the discharge cascode MK is drawn as eight 2.5 um fingers so that the gate stubs are shorter, and w and p have trk and trkb as track neighbours instead of each other. The wiring load fell to about 10 fF on w and 12 fF on p, which was not enough on its own.

Larger kick caps then flipped the latch, but the wiring on g, t and w, and CKW itself, which hangs on t in track, cut k. With vin = 1.0 V at tt the gate settled at 1.93 V against 2.01 V on the first schematic, so it never reached vin + 0.8 VDD, and at ss_cold the doubler lifted d1 too little to charge CB to VDD within five cycles. Four caps were resized so that k and the doubler's lift match the first schematic with the drawn loads:

| Cap | Before | Now | Reason |
|---|---|---|---|
| CKW | 3 um | 4 um | kick on w, kept small because it loads t in track |
| CKP | 4 um | 6 um | kick on p, which loads only b in track |
| CD1, CD2 | 3 um | 4 um | doubler lift with about 9 fF of wiring on d1 and d2 |
| CB | 17.9 um | 20.5 um | k with about 37 fF more on g, t and w |

On the extracted core (signoff extract, commit fb338c5) with vin = 1.0 V at tt, the gate settles at 2.008 V against 2.011 V for the first schematic, and d1 peaks at 1.92 V against 1.90 V. At ss_cold CB is charged to VDD by the third hold. The function bench on the extracted core gave 0.60 LSB at tt with a gate rise of 1.75 ns, 0.63 LSB at ss_cold with a gate rise of 3.42 ns, and 0.96 LSB at ff_hot with a gate rise of 1.26 ns. The stress_core bench at ss_cold and 1.32 V gave 1.26 V on MK (stress_discharge), 1.03 V on MC, 1.27 V on MS and 1.33 V on MP, and its worst device was a trim-array PMOS on stp_pb at 1.43 V, which has not been traced. Every row must be rerun on the resized circuit, the stress rows first, because CB, CKW, CKP, CD1 and CD2 all set device voltages at the clock edges.
