# Coupling between the held nodes and from the inputs

The first sampling array was a checkerboard of P and N units, with a TopMetal2 strap for each side over every column. Each strap then crossed the other side's top plates, and the capacitance extracted between holdp and holdn was 77 fF. The columns now run P N N P N P P N, which keeps both centroids at the array's centre and maps every P column onto an N column in the mirror image, and each column carries one strap over its own units only. The bridge between the held nodes fell to 25 fF, most of it the fringe between neighbouring plates and the crossing of the holdn straps over the holdp bus.

In the same layout the vinp track ran next to the holdn track in the low channel, which gave 2.4 fF from vinp to holdn against 0.15 fF from vinn to holdp. The held-node tracks are now the first two below the devices, the input tracks lie ten tracks further down, and the cross-coupled caps drop to the held-node tracks on their inner side, so that those tracks end before the bootstrap's own tracks begin.

| Coupling (extracted, whole core with the trim array) | holdp | holdn |
|---|---|---|
| to VSS | 46.4 fF | 45.0 fF |
| to its own gate (gp, gn) | 0.12 fF | 0.12 fF |
| to the opposite gate | 1.60 fF | 1.68 fF |
| to its own input | 1.22 fF | 1.50 fF |
| to the opposite input | 0.06 fF | 0.62 fF |
| between holdp and holdn | 39.3 fF | |

The gate coupling onto the two held nodes (own gate plus opposite gate) differs by 0.07 fF, which is about 0.08 mV of pedestal for a 1.1 V gate fall after cut-off. A short run of the whole IP at tt with both inputs at 0.6 V and the trim code at 0 held a difference of 0.14 mV on the extracted core, 0.02 mV with the held nodes' wiring capacitance left out, and none with every wiring capacitance left out.
