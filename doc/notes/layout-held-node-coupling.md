# Coupling between the held nodes and from the inputs

The first sampling array was a checkerboard of P and N units, with a TopMetal2 strap for each side over every column. Each strap then crossed the other side's top plates, and the capacitance extracted between holdp and holdn was 77 fF. The columns now run P N N P N P P N, which keeps both centroids at the array's centre and maps every P column onto an N column in the mirror image, and each column carries one strap over its own units only. The bridge between the held nodes fell to 25 fF, most of it the fringe between neighbouring plates and the crossing of the holdn straps over the holdp bus.

In the same layout the vinp track ran next to the holdn track in the low channel, which gave 2.4 fF from vinp to holdn against 0.15 fF from vinn to holdp. The held-node tracks are now the first two below the devices and the input tracks lie ten tracks further down, so vinp to holdn is 0.62 fF and the gate coupling onto the two held nodes (own gate plus opposite gate) differs by 0.04 fF. Both figures are from the Magic extraction of the core without its trim array.
