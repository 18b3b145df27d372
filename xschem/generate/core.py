"""Core schematics: bootstrapped switch, trim array and core

Writes cabhold_bootsw, cabhold_trimarray and cabhold_core (.sch and .sym)
into the folder given, normally xschem/.
"""
import sys
from sheet import Sheet, symbol

out = sys.argv[1]
ORIGIN = "xschem/generate/core.py"

# bootstrapped switch, one side
BOOT_PORTS = [("vin", "inout"), ("hold", "inout"), ("trk", "in"), ("trkb", "in"),
              ("dis", "in"), ("gndp", "in"), ("dbl", "in"), ("dblb", "in"),
              ("g", "out"), ("VDD", "inout"), ("VSS", "inout")]

s = Sheet(ORIGIN)
for i, (net, direction) in enumerate(BOOT_PORTS):
    kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
    s.port(kind, -400, -600 + 30 * i, net)
s.text(-420, -660, "Bootstrapped switch, one side", 0.35)

# switch and bottom-plate switch
s.mos("nmos", "MS", 0, -300, "vin", "g", "hold", "VSS", "10u", "0.13u", ng=2,
      note="switch, width set by droop at ff_hot (leakage under 1 nA); Ron near 100 ohm at ss_cold")
s.mos("nmos", "MB", 0, -150, "vin", "w", "b", "VSS", "1u", "0.13u",
      note="bottom plate to vin, gated by the floating latch so it opens before the gate falls")
s.mos("nmos", "MG", 0, 0, "b", "gndp", "VSS", "VSS", "0.5u", "0.13u",
      note="grounds the bottom plate after cut-off over about 0.4 ns, slow enough for the floating latch to follow t")

# boost capacitor
s.cap("CB", 300, -300, "t", "b", "20u", "20u",
      note="about 600 fF, k near 0.88 against about 80 fF on g and t")

# top-plate switch
s.mos("pmos", "MP", 300, -120, "g", "p", "t", "t", "1.5u", "0.13u",
      note="well tied to t; gate from the latch, at b in track (R1) and at t from the first hold step (R2); 1.5u keeps the gate rise near 1 ns and the kick on g near 50 mV")

# floating latch between t and b
s.text(560, -420, "Floating latch: its rails are t and b, so no device sees more than the boost voltage.", 0.25)
s.text(560, -390, "trk and trkb kick it through CKW and CKP on both clock edges, setting its state every cycle.", 0.25)
s.mos("nmos", "MLPN", 600, -300, "p", "w", "b", "VSS", "0.5u", "0.13u",
      note="holds p at b while the bottom plate rises to vin")
s.mos("pmos", "MLPP", 600, -180, "p", "w", "t", "t", "0.6u", "0.13u",
      note="pulls p down with t when the bottom plate is grounded")
s.mos("nmos", "MLWN", 900, -300, "w", "p", "b", "VSS", "0.5u", "0.13u",
      note="pulls w down with b; wider than this, the kicks no longer flip the latch at tt")
s.mos("pmos", "MLWP", 900, -180, "w", "p", "t", "t", "0.5u", "0.13u",
      note="holds w, the gate of MB, at t in track")
s.cap("CKW", 600, -40, "w", "trk", "3u", "3u", note="14 fF kick, near twice the load on w")
s.cap("CKP", 900, -40, "p", "trkb", "4u", "4u", note="25 fF kick, near twice the load on p (MP gate)")

# gate discharge
s.mos("nmos", "MK", 300, 100, "g", "VDD", "x", "VSS", "20u", "0.3u", ng=4,
      note="cascode; L=0.3u has a lower threshold than 0.13u, so it carries the discharge current with x near 0.9 V and g - x stays under 1.35 V (R3)")
s.mos("pmos", "MXU", 600, 100, "x", "dis", "VDD", "VDD", "0.5u", "0.13u",
      note="holds x at VDD in track, so MK has VGS = 0")
s.mos("nmos", "MD", 600, 220, "x", "dis", "VSS", "VSS", "0.6u", "1.2u",
      note="current-limited pull-down, about 100 uA: MS is off within 2 ns of clk falling at ss_cold, before the input may move; 0.3u was 0.4 ns late")
s.mos("nmos", "MDF", 900, 220, "x", "dbl", "VSS", "VSS", "0.5u", "0.13u",
      note="finishes the discharge once g is low, so the held node is isolated from input steps")

# charge device and doubler
s.mos("nmos", "MC", 0, 200, "VDD", "d1", "t", "VSS", "2u", "0.13u",
      note="charges CB to VDD in hold")
s.mos("nmos", "MN1", 0, 350, "VDD", "d2", "d1", "VSS", "0.5u", "0.13u",
      note="cross-coupled doubler")
s.mos("nmos", "MN2", 300, 350, "VDD", "d1", "d2", "VSS", "0.5u", "0.13u")
s.cap("CD1", 0, 500, "d1", "dbl", "3u", "3u",
      note="14 fF against about 13 fF on d1: eta near 0.5, below k (R4)")
s.cap("CD2", 300, 500, "d2", "dblb", "3u", "3u")
s.mos("nmos", "MCL1", 600, 400, "d1", "d1", "dm", "VSS", "0.3u", "0.3u",
      note="two-diode clamp from d1 to t, long for a low threshold: bounds the VGS of MC near 1.35 V at ss_cold while CB is still empty after power-up (C4)")
s.mos("nmos", "MCL2", 600, 520, "dm", "dm", "t", "VSS", "0.3u", "0.3u")

# wiring estimates
s.wire_load("CWT", 1200, -300, "t", "8f", "estimated wire and bottom-plate load")
s.wire_load("CWB", 1200, -150, "b", "8f", "estimated wire load and MIM bottom-plate parasitic")
s.wire_load("CWG", 1200, 0, "g", "3f", "estimated wire load")
s.write(f"{out}/cabhold_bootsw.sch")
BOOT = symbol(f"{out}/cabhold_bootsw.sym",
              [("vin", "inout"), ("trk", "in"), ("trkb", "in"), ("dis", "in"), ("gndp", "in"),
               ("dbl", "in"), ("dblb", "in")],
              [("hold", "inout"), ("g", "out")], ["VDD"], ["VSS"],
              "bootstrapped switch", [name for name, _ in BOOT_PORTS])


# trim array
TRIM_PORTS = [("holdp", "inout"), ("holdn", "inout"), ("stp", "in"), ("trim0", "in"),
              ("trim1", "in"), ("trim2", "in"), ("trim3", "in"), ("trim4", "in"),
              ("vtrim", "inout"), ("VDD", "inout"), ("VSS", "inout")]

s = Sheet(ORIGIN)
for i, (net, direction) in enumerate(TRIM_PORTS):
    kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
    s.port(kind, -400, -600 + 30 * i, net)
s.text(-420, -660, "Trim array, 15 units a side", 0.35)
s.text(-420, -630, "Units are 1.15 um cap_cmim squares (2.17 fF). A selected group steps its bottom plate from VSS to vtrim on stp.", 0.25)


def nand2(sheet, name, x, y, a, b, out, note=None):
    sheet.mos("pmos", f"{name}PA", x, y, out, a, "VDD", "VDD", "0.3u", "0.13u", note=note)
    sheet.mos("pmos", f"{name}PB", x + 150, y, out, b, "VDD", "VDD", "0.3u", "0.13u")
    sheet.mos("nmos", f"{name}NA", x, y + 120, out, a, f"{name.lower()}_m", "VSS", "0.3u", "0.13u")
    sheet.mos("nmos", f"{name}NB", x + 150, y + 120, f"{name.lower()}_m", b, "VSS", "VSS", "0.3u", "0.13u")


def inverter(sheet, name, x, y, a, out, note=None):
    sheet.mos("pmos", f"{name}P", x, y, out, a, "VDD", "VDD", "0.3u", "0.13u", note=note)
    sheet.mos("nmos", f"{name}N", x, y + 120, out, a, "VSS", "VSS", "0.15u", "0.13u")


# side select
inverter(s, "IS", 0, -500, "trim4", "trim4_b", note="minimum static gates, the trim pins are static")
nand2(s, "SP", 300, -500, "stp", "trim4_b", "stp_pb")
inverter(s, "SPI", 600, -500, "stp_pb", "stp_p")
nand2(s, "SN", 900, -500, "stp", "trim4", "stp_nb")
inverter(s, "SNI", 1200, -500, "stp_nb", "stp_n")
s.cap("CSPB", 600, -650, "stp_pb", "VSS", "1.3u", "1.3u",
      note="damps the kick of stp's edge through the NAND, which put 0.1 V past VDD at ss_cold")
s.cap("CSNB", 1200, -650, "stp_nb", "VSS", "1.3u", "1.3u")

# groups, drivers and units
x_unit = 0
for side, hold in (("p", "holdp"), ("n", "holdn")):
    for bit in range(4):
        y = -200 + 700 * bit + (2800 if side == "n" else 0)
        group = f"{side}{bit}"
        nand2(s, f"G{group.upper()}", 0, y, f"stp_{side}", f"trim{bit}", f"off_{group}")
        inverter(s, f"D{group.upper()}", 300, y, f"off_{group}", f"on_{group}")
        s.mos("nmos", f"MT{group.upper()}", 600, y, f"bot_{group}", f"on_{group}", "vtrim", "VSS",
              "0.5u", "0.13u", note="NMOS-only drivers: vtrim is 0.2 V, well inside an NMOS pass range (R7)"
              if group == "p0" else None)
        s.mos("nmos", f"MZ{group.upper()}", 600, y + 150, f"bot_{group}", f"off_{group}", "VSS", "VSS",
              "0.5u", "0.13u")
        for unit in range(2 ** bit):
            s.cap(f"CU{group.upper()}_{unit}", 900 + 100 * unit, y, hold, f"bot_{group}", "1.15u", "1.15u")
s.wire_load("CWSP", 2000, -200, "stp_p", "3f", "estimated wire load")
s.wire_load("CWSN", 2000, -100, "stp_n", "3f", "estimated wire load")
s.write(f"{out}/cabhold_trimarray.sch")
TRIM = symbol(f"{out}/cabhold_trimarray.sym",
              [("stp", "in"), ("trim0", "in"), ("trim1", "in"), ("trim2", "in"), ("trim3", "in"),
               ("trim4", "in"), ("vtrim", "inout")],
              [("holdp", "inout"), ("holdn", "inout")], ["VDD"], ["VSS"],
              "trim array", [name for name, _ in TRIM_PORTS])


# core
CORE_PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("vtrim", "iopin"), ("vinp", "iopin"),
              ("vinn", "iopin"), ("holdp", "iopin"), ("holdn", "iopin"), ("trk", "ipin"),
              ("trkb", "ipin"), ("dis", "ipin"), ("gndp", "ipin"), ("dbl", "ipin"),
              ("dblb", "ipin"), ("stp", "ipin"), ("trim0", "ipin"), ("trim1", "ipin"),
              ("trim2", "ipin"), ("trim3", "ipin"), ("trim4", "ipin")]

s = Sheet(ORIGIN)
for i, (net, kind) in enumerate(CORE_PORTS):
    s.port(kind, -400, -600 + 30 * i, net)
s.text(-420, -660, "Track-and-hold core", 0.35)

for side, y in (("p", -300), ("n", 100)):
    s.block("cabhold_bootsw.sym", f"xboot{side}", 0, y, BOOT,
            {"vin": f"vin{side}", "hold": f"hold{side}", "g": f"g{side}", "trk": "trk",
             "trkb": "trkb", "dis": "dis", "gndp": "gndp", "dbl": "dbl", "dblb": "dblb",
             "VDD": "VDD", "VSS": "VSS"})
s.cap("CSP", 300, -300, "holdp", "VSS", "25.77u", "25.77u", note="1 pF sampling cap, kT/C near 64 uV")
s.cap("CSN", 300, 100, "holdn", "VSS", "25.77u", "25.77u")
s.cap("CXP", 600, -300, "gp", "holdn", "2.0u", "2.0u",
      note="6.4 fF from each gate to the opposite held node: cancels MS's overlap and the signal part of its charge, gain within 0.15 % at tt (R5)")
s.cap("CXN", 600, 100, "gn", "holdp", "2.0u", "2.0u")
s.block("cabhold_trimarray.sym", "xtrim", 1000, -100, TRIM,
        {name: name for name, _ in TRIM_PORTS})
s.wire_load("CWHP", 1300, -300, "holdp", "5f", "estimated held-node route to the comparator")
s.wire_load("CWHN", 1300, 100, "holdn", "5f", "estimated held-node route to the comparator")
s.write(f"{out}/cabhold_core.sch")
symbol(f"{out}/cabhold_core.sym",
       [("vinp", "inout"), ("vinn", "inout"), ("trk", "in"), ("trkb", "in"), ("dis", "in"),
        ("gndp", "in"), ("dbl", "in"), ("dblb", "in"), ("stp", "in"), ("trim0", "in"),
        ("trim1", "in"), ("trim2", "in"), ("trim3", "in"), ("trim4", "in"), ("vtrim", "inout")],
       [("holdp", "inout"), ("holdn", "inout")], ["VDD"], ["VSS"],
       "track-and-hold core", [name for name, _ in CORE_PORTS])
print("core: wrote cabhold_bootsw, cabhold_trimarray and cabhold_core", file=sys.stderr)
