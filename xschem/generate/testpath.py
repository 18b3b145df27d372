"""Test path schematics: mux, buffer amplifier and buffer

Writes cabhold_testmux and cabhold_testbuf (.sch and .sym) into the folder
given, normally xschem/. The buffer's unity-gain connection is made in the
top level, so the stability bench can open the loop.
"""
import sys
from sheet import Sheet, symbol

out = sys.argv[1]
ORIGIN = "xschem/generate/testpath.py"

# buffer amplifier
s = Sheet(ORIGIN)
for i, (kind, net) in enumerate((("ipin", "inp"), ("ipin", "inn"), ("ipin", "buf_en"),
                                 ("opin", "out"), ("iopin", "VDD"), ("iopin", "VSS"))):
    s.port(kind, -400, -600 + 30 * i, net)
s.text(-420, -660, "Two-stage Miller amplifier, powered down by buf_en", 0.35)

s.mos("pmos", "MINVP", -300, -300, "en_b", "buf_en", "VDD", "VDD", "0.6u", "0.13u",
      note="enable inverter, minimum size")
s.mos("nmos", "MINVN", -300, -200, "en_b", "buf_en", "VSS", "VSS", "0.3u", "0.13u")

s.mos("pmos", "MSW", 0, -300, "rtop", "en_b", "VDD", "VDD", "2u", "0.13u",
      note="reference switch, drops about 10 mV at 11 uA")
s.res("RREF", 0, -180, "rtop", "nbias", "0.5u", "168u",
      note="about 87 kohm: (VDD - VGS) / R sets near 11 uA at tt, 8 uA at ss_cold, 14 uA at ff_hot")
s.mos("nmos", "M8", 0, -60, "nbias", "nbias", "VSS", "VSS", "4u", "1u",
      note="reference diode, same finger as the sink")
s.mos("nmos", "MPD1", 0, 60, "nbias", "en_b", "VSS", "VSS", "0.3u", "0.13u",
      note="holds nbias at VSS in power-down so the tail and sink are off")

s.mos("nmos", "M5", 400, 100, "tail", "nbias", "VSS", "VSS", "2u", "1u",
      note="tail, half an M8 finger (about 5 uA); still saturated at 70 mV (ss_cold, 0.55 V in)")
s.mos("nmos", "M1", 300, -20, "o1", "inp", "tail", "VSS", "4u", "0.13u", ng=2,
      note="input pair in weak inversion at 2.5 uA a side, so the tail keeps 70 mV at ss_cold with 0.55 V in; 4u x 0.13u keeps the input near 3 fF")
s.mos("nmos", "M2", 700, -20, "mg", "inn", "tail", "VSS", "4u", "0.13u", ng=2)
s.mos("pmos", "M4", 300, -200, "o1", "mg", "VDD", "VDD", "2u", "1u",
      note="mirror load, long L for output resistance")
s.mos("pmos", "M3", 700, -200, "mg", "mg", "VDD", "VDD", "2u", "1u")
s.mos("pmos", "MPU1", 300, -360, "o1", "buf_en", "VDD", "VDD", "0.3u", "0.13u",
      note="power-down pull-ups turn M6 and the mirror off")
s.mos("pmos", "MPU2", 700, -360, "mg", "buf_en", "VDD", "VDD", "0.3u", "0.13u")

s.mos("pmos", "M6", 1200, -200, "out", "o1", "VDD", "VDD", "40u", "0.2u", ng=8,
      note="output device, gm near 1.5 mS at 110 uA puts the output pole near 12 MHz with 20 pF; L=0.2u keeps its off leakage under 0.1 uA at ff_hot")
s.mos("nmos", "M7", 1200, 40, "out", "nbias", "VSS", "VSS", "40u", "1u", ng=10,
      note="sink, ten M8 fingers for about 110 uA, so 20 pF slews down at 5 V/us")
s.mos("nmos", "MPD2", 1200, 180, "out", "en_b", "VSS", "VSS", "1u", "0.13u",
      note="parks the output at VSS in power-down")

s.res("RZ", 900, -120, "o1", "nz", "0.5u", "38u",
      note="about 20 kohm, well above 1/gm6, so the zero lands near UGF and adds lead")
s.cap("CC", 900, 0, "nz", "out", "18.3u", "18.3u",
      note="0.5 pF Miller cap: UGF near 11 MHz at tt, 8.5 MHz at ss_cold")

s.wire_load("CW1", 500, 300, "o1", "2f", "estimated wire load")
s.wire_load("CW2", 650, 300, "nbias", "5f", "estimated wire load, bias runs to three mirrors")
s.wire_load("CW3", 800, 300, "tail", "1f", "estimated wire load")
s.wire_load("CW4", 1400, 300, "out", "10f", "estimated wire load, output and feedback route")
s.write(f"{out}/cabhold_testbuf.sch")
symbol(f"{out}/cabhold_testbuf.sym",
       [("inp", "in"), ("inn", "in"), ("buf_en", "in")], [("out", "out")], ["VDD"], ["VSS"],
       "two-stage Miller amplifier", ["inp", "inn", "out", "buf_en", "VDD", "VSS"])

# mux
s = Sheet(ORIGIN)
for i, (kind, net) in enumerate((("iopin", "holdp"), ("iopin", "holdn"), ("ipin", "selp"), ("ipin", "seln"),
                                 ("opin", "tin"), ("iopin", "VDD"), ("iopin", "VSS"))):
    s.port(kind, -400, -300 + 30 * i, net)
s.text(-420, -360, "Test mux", 0.35)
for side, x in (("p", 0), ("n", 600)):
    first = side == "p"
    s.mos("pmos", f"MIP{side}", x, 0, f"sel{side}_b", f"sel{side}", "VDD", "VDD", "0.6u", "0.13u",
          note="select inverter, small: it drives only two pass gates" if first else None)
    s.mos("nmos", f"MIN{side}", x, 100, f"sel{side}_b", f"sel{side}", "VSS", "VSS", "0.3u", "0.13u")
    s.mos("nmos", f"MN{side}", x + 200, 0, "tin", f"sel{side}", f"hold{side}", "VSS", "0.15u", "0.13u",
          note="minimum pass devices keep the held-node load low; Ron peaks at 1.3 Mohm near 0.55 V (ss_cold), and tin still settles to 0.05 mV in 70 ns" if first else None)
    s.mos("pmos", f"MP{side}", x + 200, 150, "tin", f"sel{side}_b", f"hold{side}", "VDD", "0.3u", "0.13u")
    s.wire_load(f"CWH{side}", x + 350, 300, f"hold{side}", "2f", "estimated wire load, stub from the held node")
s.wire_load("CWT", 300, 450, "tin", "3f", "estimated wire load, run to the buffer")
s.write(f"{out}/cabhold_testmux.sch")
symbol(f"{out}/cabhold_testmux.sym",
       [("holdp", "inout"), ("holdn", "inout"), ("selp", "in"), ("seln", "in")], [("tin", "out")],
       ["VDD"], ["VSS"], "test mux", ["holdp", "holdn", "selp", "seln", "tin", "VDD", "VSS"])
