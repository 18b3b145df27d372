#!/usr/bin/env python3
"""Clock-phase generator schematic writer."""

# The schematic is regular (a tapped delay line and one gate per phase), so it is
# typed out from the tables below. Edit them and rerun to retune a gap:
#   python3 xschem/cabhold_clkgen.py > xschem/cabhold_clkgen.sch

import sys

from sheet import Sheet

# Delay line segments, tap to tap
# Each segment is two inverting stages of minimum-length drivers loaded by a MIM
# cap, each followed by a restoring inverter. The drivers are 0.13 um because the
# gate-drain cap of a long-channel driver kicked its own output 0.2 V past the rails
# when its input switched (doc/notes/clkgen-slow-stage-overshoot.md). side is the
# cap_cmim side in um loading each slow node, the one number that sets the gap.
DRIVER = (0.3, 0.6, 0.13)  # NMOS width, PMOS width, channel length (um)
RESTORE_LOAD = 1.3  # cap_cmim side on each restoring inverter output and tap (um)

# t7 drives the stp NAND, whose output edge kicked it 0.08 V past VDD through the
# gate-drain caps, so its tap carries a larger cap.
TAP_LOADS = {"t7": 2.6}

SEGMENTS = [
    # tap, side, tt delay, gaps it sets
    ("t1", 1.15, "0.3 ns", "part of dis to gndp in hold, stp to dbl in track"),
    ("t2", 1.15, "0.3 ns", "part of dis to gndp in hold, dbl to gndp in track"),
    ("t3", 1.15, "0.3 ns", "part of gndp to dbl in hold, gndp to dis in track"),
    ("t4", 1.15, "0.3 ns", "part of gndp to dbl in hold, dis to trk in track"),
    ("t5", 1.15, "0.3 ns", "part of gndp to dbl in hold"),
    ("t6", 4.0, "0.65 ns", "part of gndp to dbl in hold"),
    ("t7", 6.5, "1.2 ns", "dbl to stp in hold"),
]

# Phase gates
# An AND of two taps rises at the later tap and falls at the earlier one, an OR
# the reverse, and an inverter follows its one tap. The tap h is high in hold.
# Every stack takes its inputs in the edge order, so that no series node floats
# while a gate beside it moves:
# - NAND: the early tap drives the lower NMOS. The series node is tied to VSS
#   until the late tap opens the upper device, follows the output after the
#   early tap falls, and floats only after the late tap falls, near VDD - VT.
# - NOR: the early tap drives the PMOS at VDD. The series node follows the
#   output while the late tap turns the device next to the output off, and is
#   tied to VDD again by the early tap's fall before the late tap falls.
# - The hold gate h takes clk on the upper NMOS and ties its series node to h
#   through MNhx while samp_en is low.
# dis rises with trkb, because an input that moves while the switch gate floats between MP
# opening and the discharge lifts the gate more than 1.4 V over the input. MP still opens
# first, as the discharge cascode conducts only once MD has pulled its lower node a threshold
# below VDD. gndp follows t2 alone, two segments after dis in hold and between dbl and dis in
# track.
PHASES = [
    # gate, early tap, late tap, true output, complement output
    ("nor", "h", "t4", "trkb", "trk"),
    ("nor", "h", "t3", "dis", None),
    ("inv", "t2", None, "gndp", None),
    ("nand", "t1", "t6", "dbl", "dblb"),
    ("nand", "h", "t7", "stp", None),
]

# The latch kick caps of the core couple their own edges back into trk and trkb,
# which pushed them 0.1 V past the rails with the 1.6 um drivers. dbl and dblb keep
# 1.6 um drivers, because faster doubler edges left less boost on the switch gate.
STIFF_PHASES = ("trkb",)
STIFF_DRIVER = (2.4, 4.8)

# stp only switches the trim array's gates, long after the switch is off. Its edge is kept
# slow, because a fast one kicked the trim array's select NANDs 0.11 V past the rails.
SLOW_PHASES = ("stp",)
SLOW_DRIVER = (0.3, 0.6)
SLOW_GATE = (0.6, 0.5)

# The latch kick caps of the core couple the track edge back into trk, and trk_g's
# fast rise lifts trk through its driver's gate-drain caps at the hold edge, so trk
# carries a damping cap that keeps its driver under 1.4 V.
TRK_LOAD = 3.0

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
    # samp_en drives the lower NMOS. When it falls while clk is low, its gate pulls the
    # floating series node below ground, so MNhx then ties that node to h. Chx holds the
    # node when clk rises with samp_en low, which would otherwise kick it past VDD.
    nand(sheet, "h", "clk", "samp_en", "h", 1.0, 1.0,
         "hold input gate, drives the line and two phase gates")
    inverter(sheet, "hs", "samp_en", "samp_en_b", 0.6, 1.2, "drives MNhx, fast enough to catch the kick")
    sheet.cmim("Chs", "samp_en_b", "VSS", f"{RESTORE_LOAD}e-6", "damps the kick of samp_en's edge")
    sheet.mos("nmos", "MNhx", "h", "samp_en_b", "h_x", 1.0, 0.13,
              "series-node tie, on only while samp_en is low")
    sheet.cmim("Chx", "h_x", "VSS", f"{RESTORE_LOAD}e-6",
               "keeps clk's rise from lifting the tied node past VDD")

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
        sheet.cmim(f"C{tap}b", middle, "VSS", f"{RESTORE_LOAD}e-6", "damps the kick of the next driver's gate")
        sheet.mos("pmos", f"MP{tap}c", slow_two, middle, "VDD", width_p, length, balance)
        sheet.mos("nmos", f"MN{tap}c", slow_two, middle, "VSS", width_n, length, note)
        inverter(sheet, f"{tap}d", slow_two, tap, 0.6, 1.0, "tap driver, holds the tap against the phase gate's output edge")
        if side:
            cap_note = f"side {side} um sets the {delay} gap, {gap}"
            sheet.cmim(f"C{tap}a", slow, "VSS", f"{side}e-6", cap_note)
            sheet.cmim(f"C{tap}c", slow_two, "VSS", f"{side}e-6", cap_note)
        sheet.cmim(f"C{tap}d", tap, "VSS", f"{TAP_LOADS.get(tap, RESTORE_LOAD)}e-6",
                   "steadies the tap against the phase gate's output edge")
        previous = tap

    # Phase gates and drivers
    # The complement passes one extra inverter, so it trails the true output by
    # about one gate delay.
    for index, (gate, early, late, true, complement) in enumerate(PHASES):
        sheet.column(3800 + 600 * index)
        node = f"{true}_g"
        comment = f"{gate.upper()} of {early} and {late}, drives the {true} driver"
        if gate == "nand":
            width_n, width_p = SLOW_GATE if true in SLOW_PHASES else (1.2, 1.0)
            nand(sheet, true, late, early, node, width_n, width_p, comment)
        elif gate == "inv":
            inverter(sheet, true, early, node, 1.2, 1.0, f"inverter of {early}, drives the {true} driver")
        else:
            nor(sheet, true, early, late, node, 0.6, 2.0, comment)
        driver = "output driver, 30 fF in 50 to 100 ps"
        width_n, width_p = (1.6, 3.2)
        if true in STIFF_PHASES:
            width_n, width_p = STIFF_DRIVER
        elif true in SLOW_PHASES:
            width_n, width_p = SLOW_DRIVER
            driver = "slow output driver, spares the trim array's NANDs"
        inverter(sheet, f"{true}o", node, true, width_n, width_p, driver)
        if complement:
            before = f"{complement}_g"
            inverter(sheet, f"{complement}i", node, before, 0.8, 1.6,
                     "predriver of the complement, half the driver to limit skew")
            inverter(sheet, f"{complement}o", before, complement, width_n, width_p, driver)
            if complement == "trk":
                sheet.cmim("Ctrk", "trk", "VSS", f"{TRK_LOAD}e-6", "damps the kicks on trk at both edges")
            if complement == "dblb":
                sheet.cmim("Cdblb", "dblb", "VSS", "4e-6",
                           "holds dblb below VDD when dbl and the doubler kick it at the hold edge")

    return sheet.render()


if __name__ == "__main__":
    sys.stdout.write(draw())
