# Coupling from mg to o1 in the test buffer layout

In the first layout the tracks of o1 and mg were neighbours in both Metal3 channels, and their Metal4 links between the channels ran side by side for 29 µm at 0.9 µm pitch. The extraction gave 5.85 fF from mg to o1. That capacitance bridges M4's gate and drain, and the unity-gain phase margin with 20 pF (benches/blocks/cabhold_testbuf_stb.sp, tt) fell from 73.1 deg with every wiring capacitance left out to 70.1 deg. Leaving out only the capacitance of o1, or only that of mg, each gave 72.5 deg.

The o1 track now lies between static tracks in both channels (en_b and nbias in the low one, rtop and en_b in the high one), and the mg link runs at the left edge beside the buf_en link, 13.7 µm from the o1 link. The coupling from mg to o1 fell to 0.87 fF, and the phase margin at tt rose to 71.2 deg.
