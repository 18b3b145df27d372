# Verilog to SPICE converter

import os
import re
import subprocess
import sys

import pytest

from cabhold import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), netlist.KIT_CELLS)
KIT_LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), netlist.KIT_LIBERTY)

TWO_CELLS = """\
/* two cells */
module pair(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule
"""

ALIASED = """\
module alias(a, y, z);
  input a;
  output y;
  output z;
  wire [1:0] n;
  assign y = n[1];
  assign z = n[0];
  sg13g2_inv_1 first (.A(a), .Y(n[1]));
  sg13g2_dfrbpq_1 second (.CLK(a), .D(n[1]), .RESET_B(a), .Q(n[0]));
endmodule
"""


@pytest.fixture(scope="module")
def cells():
    # Read the kit cells, failing if the kit is absent
    print(f"reading {KIT_CELLS}")
    return netlist.read_cell_ports(KIT_CELLS)


@pytest.fixture(scope="module")
def outputs():
    print(f"reading {KIT_LIBERTY}")
    return netlist.read_output_pins(KIT_LIBERTY)


def subckt_lines(spice):
    return [line for line in spice.splitlines() if line and not line.startswith("*")]


def test_kit_port_order(cells):
    assert cells["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert cells["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]


def test_two_cells(cells):
    lines = subckt_lines(netlist.convert(TWO_CELLS, cells))
    print("\n".join(lines))
    assert lines == [
        ".subckt pair a b y VDD VSS",
        "X_1_ _0_ a b VDD VSS sg13g2_nand2_1",
        "X_2_ y _0_ VDD VSS sg13g2_inv_1",
        ".ends pair",
    ]


def test_assign_merged(cells):
    lines = subckt_lines(netlist.convert(ALIASED, cells))
    print("\n".join(lines))
    assert lines[0] == ".subckt alias a y z VDD VSS"
    assert "Xfirst y a VDD VSS sg13g2_inv_1" in lines
    assert "Xsecond z a y a VDD VSS sg13g2_dfrbpq_1" in lines
    assert not any("n[" in line for line in lines)
    assert not any(line.startswith(("V", "R", "E")) for line in lines)


def test_bus_bits_renamed(cells):
    text = """\
module chain(a, y);
  input a;
  output y;
  wire [1:0] n;
  sg13g2_inv_1 first (.A(a), .Y(n[1]));
  sg13g2_inv_1 second (.A(n[1]), .Y(y));
endmodule
"""
    lines = subckt_lines(netlist.convert(text, cells))
    print("\n".join(lines))
    assert "Xfirst n_1 a VDD VSS sg13g2_inv_1" in lines
    assert "Xsecond y n_1 VDD VSS sg13g2_inv_1" in lines
    assert not any("[" in line or "]" in line for line in lines)


def test_bus_bit_name_clash(cells):
    text = """\
module clash(a, y);
  input a;
  output y;
  wire [1:0] n;
  wire n_1;
  sg13g2_inv_1 first (.A(a), .Y(n[1]));
  sg13g2_inv_1 second (.A(n[1]), .Y(n_1));
  sg13g2_inv_1 third (.A(n_1), .Y(y));
endmodule
"""
    with pytest.raises(netlist.NetlistError, match="map to one name"):
        netlist.convert(text, cells)


def test_unknown_cell(cells):
    text = TWO_CELLS.replace("sg13g2_inv_1", "sg13g2_inv_7")
    with pytest.raises(netlist.NetlistError, match="unknown cell 'sg13g2_inv_7'"):
        netlist.convert(text, cells)


def test_missing_pin(cells):
    text = TWO_CELLS.replace("    .B(b),\n", "")
    with pytest.raises(netlist.NetlistError, match="pin 'B'.*missing"):
        netlist.convert(text, cells)


def test_garbled_line(cells):
    text = TWO_CELLS.replace("  wire _0_;", "  wire _0_;\n  this is not verilog;")
    with pytest.raises(netlist.NetlistError, match="cannot parse"):
        netlist.convert(text, cells)


def test_garbled_pin(cells):
    text = TWO_CELLS.replace(".A(a),", ".A(a)")
    with pytest.raises(netlist.NetlistError, match="cannot parse"):
        netlist.convert(text, cells)


def test_shorted_ports(cells):
    text = ALIASED.replace("assign z = n[0];", "assign z = y;")
    with pytest.raises(netlist.NetlistError, match="shorted"):
        netlist.convert(text, cells)


def test_command_line_fails(tmp_path):
    # Run the entry point on an unknown cell
    source = tmp_path / "bad.v"
    source.write_text(TWO_CELLS.replace("sg13g2_inv_1", "mystery_cell"))
    result = subprocess.run(
        [sys.executable, "-m", "cabhold.netlist", str(source), str(tmp_path / "bad.spice")],
        cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "unknown cell 'mystery_cell'" in result.stderr
    assert not (tmp_path / "bad.spice").exists()


def test_command_line_writes(tmp_path):
    source = tmp_path / "pair.v"
    source.write_text(TWO_CELLS)
    target = tmp_path / "pair.spice"
    result = subprocess.run(
        [sys.executable, "-m", "cabhold.netlist", str(source), str(target)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert target.read_text().splitlines()[1] == ".subckt pair a b y VDD VSS"


def test_cell_definitions_copied(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt inv Y A VDD VSS\nm1 Y A VSS VSS n\n.ends\n"
                       ".subckt buf X A VDD VSS\nm1 X A VSS VSS n\n.ends\n")
    text = netlist.cell_definitions(str(library), ["inv"])
    assert ".subckt inv" in text and ".ends" in text and "buf" not in text


def test_cell_definitions_missing_cell(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt inv Y A VDD VSS\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.cell_definitions(str(library), ["nand2"])


ROUTED = """\
module routed(a, y);
  input a;
  output y;
  wire n;
  sg13g2_buf_1 input1 (.A(a), .X(n));
  sg13g2_inv_1 clkload0 (.A(n));
  sg13g2_fill_2 FILLER_0_1 ();
  sg13g2_fill_1 FILLER_0_2 ();
  sg13g2_fill_1 FILLER_0_3 ();
  sg13g2_inv_1 output2 (.A(n), .Y(y));
endmodule
"""


def test_kit_output_pins(outputs):
    assert outputs["sg13g2_lgcp_1"] == {"GCLK"}
    assert outputs["sg13g2_dfrbpq_1"] == {"Q"}
    assert outputs["sg13g2_nand2_1"] == {"Y"}
    assert outputs["sg13g2_fill_1"] == set()


def test_routed_netlist(cells, outputs):
    # Give the dummy load's absent output a node and drop the fillers
    dropped = {}
    lines = subckt_lines(netlist.convert(ROUTED, cells, outputs, dropped))
    print("\n".join(lines))
    assert lines == [
        ".subckt routed a y VDD VSS",
        "Xinput1 n a VDD VSS sg13g2_buf_1",
        "Xclkload0 clkload0_Y_open n VDD VSS sg13g2_inv_1",
        "Xoutput2 y n VDD VSS sg13g2_inv_1",
        ".ends routed",
    ]
    assert dropped == {"sg13g2_fill_2": 1, "sg13g2_fill_1": 2}


def test_absent_input_pin(cells, outputs):
    text = ROUTED.replace("sg13g2_inv_1 clkload0 (.A(n));", "sg13g2_inv_1 clkload0 (.Y(n));")
    with pytest.raises(netlist.NetlistError, match="pin 'A'.*missing"):
        netlist.convert(text, cells, outputs)


def test_absent_output_without_directions(cells):
    with pytest.raises(netlist.NetlistError, match="pin 'Y'.*missing"):
        netlist.convert(ROUTED, cells)


def test_decap_kept(cells, outputs):
    # A decap holds devices, so only fillers are dropped
    text = ROUTED.replace("sg13g2_fill_2 FILLER_0_1 ();", "sg13g2_decap_4 DECAP_0_1 ();")
    lines = subckt_lines(netlist.convert(text, cells, outputs))
    assert "XDECAP_0_1 VDD VSS sg13g2_decap_4" in lines


def test_output_pins_garbled(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) {\n  cell (inv) {\n    pin (Y) {\n      function : \"!A\";\n    }\n  }\n}\n")
    with pytest.raises(netlist.NetlistError, match="no direction"):
        netlist.read_output_pins(str(liberty))


def test_output_pins_empty(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) {\n}\n")
    with pytest.raises(netlist.NetlistError, match="no cells"):
        netlist.read_output_pins(str(liberty))


def test_port_order(cells):
    lines = subckt_lines(netlist.convert(TWO_CELLS, cells, order=["y", "b", "a"]))
    assert lines[0] == ".subckt pair y b a VDD VSS"


@pytest.mark.parametrize("order", [["y", "a"], ["y", "a", "b", "c"], ["y", "a", "a"]])
def test_port_order_mismatch(cells, order):
    with pytest.raises(netlist.NetlistError, match="differ"):
        netlist.convert(TWO_CELLS, cells, order=order)


def test_command_line_port_order(tmp_path):
    source = tmp_path / "pair.v"
    source.write_text(TWO_CELLS)
    target = tmp_path / "pair.spice"
    result = subprocess.run(
        [sys.executable, "-m", "cabhold.netlist", "--ports", "b a y", str(source), str(target)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert target.read_text().splitlines()[1] == ".subckt pair b a y VDD VSS"


def test_controller_port_order():
    # Compare the RTL's ports with the converter's order and the top level's instance
    rtl = open(os.path.join(ROOT, "rtl", "cabhold_ctrl.sv")).read()
    header = rtl[rtl.index("module cabhold_ctrl"):rtl.index(");")]
    ports = re.findall(r"(?:input|output)\s+logic\s+(\w+)", header)
    make = open(os.path.join(ROOT, "mk", "ctrl.mk")).read()
    order = re.search(r"^CTRL_PORTS := (.+)$", make, re.MULTILINE).group(1).split()
    top = open(os.path.join(ROOT, "spice", "cabhold.spice")).read()
    instance = re.search(r"^xctrl (.+) cabhold_ctrl$", top, re.MULTILINE).group(1).split()
    print(ports, order, instance)
    assert len(ports) == 10
    assert order == ports
    assert instance == ports + ["VDD", "VSS"]
