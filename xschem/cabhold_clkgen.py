#!/usr/bin/env python3
"""Clock-phase generator schematic writer."""

# The schematic is regular (a tapped delay line and one gate per phase), so it is
# typed out from the tables below. Edit them and rerun to retune a gap:
#   python3 xschem/cabhold_clkgen.py > xschem/cabhold_clkgen.sch

import sys

# Delay line segments, tap to tap
# Each segment is two inverting stages of minimum-length drivers loaded by a MIM
# cap, each followed by a restoring inverter. The drivers are 0.13 um because the
# gate-drain cap of a long-channel driver kicked its own output 0.2 V past the rails
# when its input switched (doc/notes/clkgen-slow-stage-overshoot.md). side is the
# cap_cmim side in um loading each slow node, the one number that sets the gap.
DRIVER = (0.3, 0.6, 0.13)  # NMOS width, PMOS width, channel length (um)
RESTORE_LOAD = 1.3  # cap_cmim side on each restoring inverter output and tap (um)

SEGMENTS = [
    # tap, side, tt delay, gaps it sets
    ("t1", 1.15, "0.3 ns", "trk to dis in hold, stp to dbl in track"),
    ("t2", 1.15, "0.3 ns", "part of dis to gndp in hold, dbl to gndp in track"),
    ("t3", 1.15, "0.3 ns", "part of dis to gndp in hold, gndp to dis in track"),
    ("t4", 1.15, "0.3 ns", "part of dis to gndp in hold, dis to trk in track"),
    ("t5", 1.15, "0.3 ns", "part of gndp to dbl in hold"),
    ("t6", 4.0, "0.65 ns", "part of gndp to dbl in hold"),
    ("t7", 6.5, "1.2 ns", "dbl to stp in hold"),
]

# Phase gates
# An AND of two taps rises at the later tap and falls at the earlier one, an OR
# the reverse. The tap h is high in hold. In a NAND the early tap drives the lower
# NMOS, so the series node is still tied to the output when that tap falls and is
# never left floating to be pulled below ground.
PHASES = [
    # gate, early tap, late tap, true output, complement output
    ("nor", "h", "t4", "trkb", "trk"),
    ("nor", "t1", "t3", "dis", None),
    ("nand", "t2", "t4", "gndp", None),
    ("nand", "t1", "t6", "dbl", "dblb"),
    ("nand", "h", "t7", "stp", None),
]

# The latch kick caps of the core couple their own edges back into trk and trkb,
# which pushed them 0.1 V past the rails with the 1.6 um drivers. dbl and dblb keep
# 1.6 um drivers, because faster doubler edges left less boost on the switch gate.
STIFF_PHASES = ("trkb",)
STIFF_DRIVER = (2.4, 4.8)

PORTS = [("clk", "ipin"), ("samp_en", "ipin"), ("trk", "opin"), ("trkb", "opin"),
         ("dis", "opin"), ("gndp", "opin"),
         ("dbl", "opin"), ("dblb", "opin"), ("stp", "opin"), ("VDD", "iopin"),
         ("VSS", "iopin")]

# Pin offsets of the kit symbols (x, y) for rotation 0
MOS_PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
CAP_PINS = {"top": (0, -30), "bottom": (0, 30)}

MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"'
CMIM_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l"'


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0
        self.x = 0
        self.y = 0

    def label(self, x, y, net, left):
        self.label_count += 1
        rotation = "0 0" if left else "2 0"
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} "
                          f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{layer=8}}")

    def mos(self, kind, name, drain, gate, source, width, length, comment, fingers=1):
        x, y = self.x, self.y
        bulk = "VSS" if kind == "nmos" else "VDD"
        self.lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"w={width}u\nl={length}u\nng={fingers}\nmodel=sg13_lv_{kind}\n"
            f"spiceprefix=X\n{MOS_FORMAT}\n}}")
        pins = MOS_PINS[kind]
        for pin, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, left=(pin != "g"))
        self.text(x + 90, y - 20, comment)
        self.y += 100

    def cmim(self, name, top, bottom, side, comment):
        x, y = self.x, self.y
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\n"
            f"w={side}e-6\nl={side}e-6\nspiceprefix=X\n{CMIM_FORMAT}\n}}")
        self.label(x, y + CAP_PINS["top"][1], top, left=True)
        self.label(x, y + CAP_PINS["bottom"][1], bottom, left=True)
        self.text(x + 90, y - 20, comment)
        self.y += 100

    def cpara(self, name, net, femto, comment):
        x, y = self.x, self.y
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name}\n"
            f"model=cparasitic\nC={femto}f\nspiceprefix=X\n}}")
        self.label(x, y - 30, net, left=True)
        self.label(x, y + 30, "VSS", left=True)
        self.text(x + 90, y - 20, comment)
        self.y += 100

    def column(self, x):
        self.x = x
        self.y = 0


def inverter(sheet, name, a, y, n, p, comment, length=0.13):
    sheet.mos("pmos", f"MP{name}", y, a, "VDD", p, length, comment)
    sheet.mos("nmos", f"MN{name}", y, a, "VSS", n, length, comment)


def nand(sheet, name, a, b, y, n, p, comment):
    sheet.mos("pmos", f"MP{name}a", y, a, "VDD", p, 0.13, comment)
    sheet.mos("pmos", f"MP{name}b", y, b, "VDD", p, 0.13, comment)
    sheet.mos("nmos", f"MN{name}a", y, a, f"{name}_x", n, 0.13, comment)
    sheet.mos("nmos", f"MN{name}b", f"{name}_x", b, "VSS", n, 0.13, comment)


def nor(sheet, name, a, b, y, n, p, comment):
    sheet.mos("pmos", f"MP{name}a", f"{name}_x", a, "VDD", p, 0.13, comment)
    sheet.mos("pmos", f"MP{name}b", y, b, f"{name}_x", p, 0.13, comment)
    sheet.mos("nmos", f"MN{name}a", y, a, "VSS", n, 0.13, comment)
    sheet.mos("nmos", f"MN{name}b", y, b, "VSS", n, 0.13, comment)


def draw():
    sheet = Sheet()
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sheet.text(-600, -300, "Clock-phase generator (written by cabhold_clkgen.py)")

    # Ports
    for index, (port, kind) in enumerate(PORTS):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -500 {-200 + 30 * index} 0 0 "
                           f"{{name=p{index + 1} lab={port}}}")

    # Hold signal
    sheet.column(0)
    # samp_en drives the lower NMOS. Its series node still floats once per test-mode hold,
    # when samp_en falls while clk is low, but the other order floats it on every clock
    # edge of the hold.
    nand(sheet, "h", "clk", "samp_en", "h", 1.0, 1.0,
         "hold input gate, drives the line and two phase gates")
    sheet.cpara("CPh", "h", 3, "estimated wire load, hold line")

    # Delay line
    previous = "h"
    for index, (tap, side, delay, gap) in enumerate(SEGMENTS):
        sheet.column(600 + 600 * (index // 2))
        if index % 2:
            sheet.y = 1400
        middle = f"{tap}_m"
        slow = f"{tap}_s"
        slow_two = f"{tap}_u"
        width_n, width_p, length = DRIVER
        note = f"L={length}u sets a {delay} segment ({gap})"
        balance = f"L={length}u, {width_p}u balances the NMOS edge"
        restore = "restoring inverter, minimum size"
        sheet.mos("pmos", f"MP{tap}a", slow, previous, "VDD", width_p, length, balance)
        sheet.mos("nmos", f"MN{tap}a", slow, previous, "VSS", width_n, length, note)
        inverter(sheet, f"{tap}b", slow, middle, 0.3, 0.5, restore)
        sheet.cmim(f"C{tap}b", middle, "VSS", RESTORE_LOAD, "damps the kick of the next driver's gate")
        sheet.mos("pmos", f"MP{tap}c", slow_two, middle, "VDD", width_p, length, balance)
        sheet.mos("nmos", f"MN{tap}c", slow_two, middle, "VSS", width_n, length, note)
        inverter(sheet, f"{tap}d", slow_two, tap, 0.6, 1.0, "tap driver, holds the tap against the phase gate's output edge")
        if side:
            cap_note = f"side {side} um sets the {delay} gap, {gap}"
            sheet.cmim(f"C{tap}a", slow, "VSS", side, cap_note)
            sheet.cmim(f"C{tap}c", slow_two, "VSS", side, cap_note)
        sheet.cmim(f"C{tap}d", tap, "VSS", RESTORE_LOAD, "steadies the tap against the phase gate's output edge")
        sheet.cpara(f"CP{tap}", tap, 2, "estimated wire load, tap to phase gate")
        previous = tap

    # Phase gates and drivers
    # The complement passes one extra inverter, so it trails the true output by
    # about one gate delay.
    for index, (gate, early, late, true, complement) in enumerate(PHASES):
        sheet.column(3800 + 600 * index)
        node = f"{true}_g"
        comment = f"{gate.upper()} of {early} and {late}, drives the {true} driver"
        if gate == "nand":
            nand(sheet, true, late, early, node, 1.2, 1.0, comment)
        else:
            nor(sheet, true, early, late, node, 0.6, 2.0, comment)
        driver = "output driver, 30 fF in 50 to 100 ps"
        width_n, width_p = STIFF_DRIVER if true in STIFF_PHASES else (1.6, 3.2)
        inverter(sheet, f"{true}o", node, true, width_n, width_p, driver)
        if complement:
            before = f"{complement}_g"
            inverter(sheet, f"{complement}i", node, before, 0.8, 1.6,
                     "predriver of the complement, half the driver to limit skew")
            inverter(sheet, f"{complement}o", before, complement, width_n, width_p, driver)

    return "\n".join(lines + sheet.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(draw())
