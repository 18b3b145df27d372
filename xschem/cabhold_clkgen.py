#!/usr/bin/env python3
"""Clock-phase generator schematic writer."""

# The schematic is regular (a tapped delay line and one gate per phase), so it is
# typed out from the tables below. Edit them and rerun to retune a gap:
#   python3 xschem/cabhold_clkgen.py > xschem/cabhold_clkgen.sch

import sys

from sheet import Sheet

# Delay line segments, tap to tap
# Each segment is two inverting stages whose long-channel devices set the delay,
# each followed by a minimum restoring inverter. Long channels are used because
# their delay spreads far less from ss_cold to ff_hot than that of minimum gates.
# side is the cap_cmim side in um loading each slow node (0 for none), the one
# number that sets the gap.
STAGES = {
    # kind: NMOS width, PMOS width, channel length (um)
    "short": (0.3, 0.7, 0.2),
    "long": (0.3, 1.2, 0.5),
}

SEGMENTS = [
    # tap, kind, side, tt delay, gaps it sets
    ("t1", "short", 0.0, "0.2 ns", "trk to dbl in hold, stp to dbl in track"),
    ("t2", "short", 0.0, "0.2 ns", "trk to dis in hold, dbl to gndp in track"),
    ("t3", "short", 0.0, "0.2 ns", "gndp to dis in track"),
    ("t4", "short", 0.0, "0.2 ns", "dis to trk in track"),
    ("t5", "long", 1.3, "0.45 ns", "part of dis to gndp in hold"),
    ("t6", "long", 1.15, "0.5 ns", "gndp to dbl in hold"),
    ("t7", "long", 3.8, "1.0 ns", "dbl to stp in hold"),
]

# Phase gates
# An AND of two taps rises at the later tap and falls at the earlier one, an OR
# the reverse. The tap h is high in hold.
PHASES = [
    # gate, early tap, late tap, true output, complement output
    ("nor", "h", "t4", "trkb", "trk"),
    ("nor", "t2", "t3", "dis", None),
    ("nand", "t2", "t5", "gndp", None),
    ("nand", "t1", "t6", "dbl", "dblb"),
    ("nand", "h", "t7", "stp", None),
]

PORTS = [("clk", "ipin"), ("samp_en", "ipin"), ("trk", "opin"), ("trkb", "opin"),
         ("dis", "opin"), ("gndp", "opin"),
         ("dbl", "opin"), ("dblb", "opin"), ("stp", "opin"), ("VDD", "iopin"),
         ("VSS", "iopin")]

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
    sheet.text(-600, -300, "Clock-phase generator (written by cabhold_clkgen.py)")

    # Ports
    for index, (port, kind) in enumerate(PORTS):
        sheet.port(kind, -500, -200 + 30 * index, port, index + 1)

    # Hold signal
    sheet.column(0)
    nand(sheet, "h", "clk", "samp_en", "h", 1.0, 1.0,
         "hold input gate, drives the line and two phase gates")
    sheet.cpara("CPh", "h", 3, "estimated wire load, hold line")

    # Delay line
    previous = "h"
    for index, (tap, kind, side, delay, gap) in enumerate(SEGMENTS):
        sheet.column(600 + 600 * (index // 2))
        if index % 2:
            sheet.y = 1400
        middle = f"{tap}_m"
        slow = f"{tap}_s"
        slow_two = f"{tap}_u"
        width_n, width_p, length = STAGES[kind]
        note = f"L={length}u sets a {delay} segment ({gap})"
        balance = f"L={length}u, {width_p}u balances the NMOS edge"
        restore = "restoring inverter, minimum size"
        sheet.mos("pmos", f"MP{tap}a", slow, previous, "VDD", width_p, length, balance)
        sheet.mos("nmos", f"MN{tap}a", slow, previous, "VSS", width_n, length, note)
        inverter(sheet, f"{tap}b", slow, middle, 0.3, 0.5, restore)
        sheet.mos("pmos", f"MP{tap}c", slow_two, middle, "VDD", width_p, length, balance)
        sheet.mos("nmos", f"MN{tap}c", slow_two, middle, "VSS", width_n, length, note)
        inverter(sheet, f"{tap}d", slow_two, tap, 0.3, 0.5, restore)
        if side:
            cap_note = f"side {side} um sets the {delay} gap, {gap}"
            sheet.cmim(f"C{tap}a", slow, "VSS", f"{side}e-6", cap_note)
            sheet.cmim(f"C{tap}c", slow_two, "VSS", f"{side}e-6", cap_note)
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
            nand(sheet, true, early, late, node, 1.2, 1.0, comment)
        else:
            nor(sheet, true, early, late, node, 0.6, 2.0, comment)
        driver = "output driver, 30 fF in 50 to 100 ps"
        inverter(sheet, f"{true}o", node, true, 1.6, 3.2, driver)
        if complement:
            before = f"{complement}_g"
            inverter(sheet, f"{complement}i", node, before, 0.8, 1.6,
                     "predriver of the complement, half the driver to limit skew")
            inverter(sheet, f"{complement}o", before, complement, 1.6, 3.2, driver)

    return sheet.render()


if __name__ == "__main__":
    sys.stdout.write(draw())
