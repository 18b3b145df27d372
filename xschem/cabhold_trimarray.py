#!/usr/bin/env python3
"""Trim-array schematic writer."""

# The array is regular (a gate, a driver pair and a binary group of unit caps
# per bit and side), so it is typed out here:
#   python3 xschem/cabhold_trimarray.py > xschem/cabhold_trimarray.sch

import sys

from sheet import Sheet

PORTS = [("holdp", "iopin"), ("holdn", "iopin"), ("stp", "ipin"), ("trim0", "ipin"),
         ("trim1", "ipin"), ("trim2", "ipin"), ("trim3", "ipin"), ("trim4", "ipin"),
         ("vtrim", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")]

UNIT = "1.15u"


def inverter(sheet, name, a, y, comment=None):
    sheet.mos("pmos", f"{name}P", y, a, "VDD", 0.3, 0.13, comment)
    sheet.mos("nmos", f"{name}N", y, a, "VSS", 0.15, 0.13)


# Every NAND here takes stp, or its side's copy, on the upper NMOS and a static pin on the lower one.
# The series node is then tied to VSS while the pin is high, and joined to the output whenever stp is
# high, so stp's edges never find it floating below the upper device.
def nand(sheet, name, a, b, y, comment=None):
    middle = f"{name.lower()}_m"
    sheet.mos("pmos", f"{name}PA", y, a, "VDD", 0.3, 0.13, comment)
    sheet.mos("pmos", f"{name}PB", y, b, "VDD", 0.3, 0.13)
    sheet.mos("nmos", f"{name}NA", y, a, middle, 0.3, 0.13)
    sheet.mos("nmos", f"{name}NB", middle, b, "VSS", 0.3, 0.13)


def draw():
    sheet = Sheet()
    sheet.text(-600, -340, "Trim array, 15 units a side (written by cabhold_trimarray.py)")
    sheet.text(-600, -310, "Units are 1.15 um cap_cmim squares (2.17 fF). "
               "A selected group steps its bottom plate from VSS to vtrim on stp.")
    sheet.text(-600, -280, "NANDs: stp on the upper NMOS, a static pin on the lower one, "
               "so the series node is tied to VSS or follows the output on every stp edge.")

    # Ports
    for index, (port, kind) in enumerate(PORTS):
        sheet.port(kind, -500, -200 + 30 * index, port, index + 1)

    # Side select
    sheet.column(0)
    inverter(sheet, "IS", "trim4", "trim4_b", "minimum static gates, the trim pins are static")
    nand(sheet, "SP", "stp", "trim4_b", "stp_pb")
    inverter(sheet, "SPI", "stp_pb", "stp_p")
    nand(sheet, "SN", "stp", "trim4", "stp_nb")
    inverter(sheet, "SNI", "stp_nb", "stp_n")
    sheet.cmim("CSPB", "stp_pb", "VSS", "1.3u",
               "damps the kick of stp's edge through the NAND, which put 0.1 V past VDD at ss_cold")
    sheet.cmim("CSNB", "stp_nb", "VSS", "1.3u")

    # Groups, drivers and units
    for index, (side, hold) in enumerate((("p", "holdp"), ("n", "holdn"))):
        for bit in range(4):
            group = f"{side}{bit}"
            sheet.column(600 + 600 * bit, 1800 * index)
            nand(sheet, f"G{group.upper()}", f"stp_{side}", f"trim{bit}", f"off_{group}")
            inverter(sheet, f"D{group.upper()}", f"off_{group}", f"on_{group}")
            note = None
            if group == "p0":
                note = "NMOS-only drivers: vtrim is 0.2 V, well inside an NMOS pass range (R7)"
            sheet.mos("nmos", f"MT{group.upper()}", f"bot_{group}", f"on_{group}", "vtrim",
                      0.5, 0.13, note)
            sheet.mos("nmos", f"MZ{group.upper()}", f"bot_{group}", f"off_{group}", "VSS", 0.5, 0.13)
            for unit in range(2 ** bit):
                sheet.cmim(f"CU{group.upper()}_{unit}", hold, f"bot_{group}", UNIT)
    return sheet.render()


if __name__ == "__main__":
    sys.stdout.write(draw())
