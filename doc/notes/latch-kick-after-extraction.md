# Floating latch no longer flipped on the extracted core

The first extracted core failed the function bench at tt with errors of about 280 LSB. In every track phase after the second, the floating latch of the bootstrapped switch stayed in its hold state (w at b, p at t), so MB stayed off, MP never connected CB to the gate, and the gate reached only VDD less a threshold through MK. The schematic had no wiring load on w and p, and CKW (14 fF) and CKP (25 fF) were sized at about twice the device load. The drawn layout added about 11 fF on each of w and p, part of it to p and t, which cut the kick on w at the track edge to about 0.3 V while MLWN still held w at b.

The layout was changed first. The bootstrap devices are grouped by net, the small caps sit over their devices, the discharge cascode MK is drawn as eight 2.5 um fingers so that the gate stubs are shorter, and w and p have trk and trkb as track neighbours instead of each other. The wiring load fell to about 10 fF on w and 12 fF on p, which was not enough on its own. CKW is now 5 um (41 fF) and CKP 6 um (59 fF), again about twice the whole load on each node, and the latch flipped in every cycle of a 260 ns run at tt on the extracted core (without the trim array's own wiring).
