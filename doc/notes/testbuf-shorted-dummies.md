# Dummy gates of the test buffer on a rail

The input pair (M2 M1 M1 M2), the mirror (M3 M4 M4 M3) and the bias row (M5, M8 and M7) are each drawn as one diffusion with a dummy finger at both ends. In the first drawing every dummy gate went to its rail, VSS for the NMOS dummies and VDD for the PMOS ones. An ABBA group in one diffusion has a drain at each outer end, so each dummy shares a drain with its neighbour: the pair's and the mirror's dummies sat on mg, and the bias row's left dummy on tail. With the gate on a rail and both diffusions on mg or tail, such a dummy is an off transistor and not a shorted one, and LVS drops only dummies whose terminals all sit on one net. The match failed with one NMOS too many on mg, one on tail and one PMOS on mg.

Each dummy gate is now bridged on Metal1 to its own outer diffusion, so every terminal of a dummy sits on mg, tail or (at the bias row's right end) VSS, and the match holds with 25 devices. The dummies stay in the extracted netlist as capacitance on mg and tail. Left out of a scratch run of benches/blocks/cabhold_testbuf_tb.sp at ss_cold, they shortened the falling settling by about 1 ns.
