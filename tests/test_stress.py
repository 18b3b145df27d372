"""Stress scan"""
import pytest

from cabhold import stress

NETLIST = """
* two levels
.subckt leaf a y VDD VSS
XN y a VSS VSS sg13_lv_nmos w=1u l=0.13u
XP y a VDD VDD sg13_lv_pmos w=2u
+ l=0.13u
XC y VSS cap_cmim w=2u l=2u
.ends
.subckt pair in out VDD VSS
x1 in mid VDD VSS leaf
x2 mid out VDD VSS leaf
.ends
"""


def devices():
    return stress.flatten(stress.read_subcircuits(NETLIST), ["xdut a b vdd 0 pair"])


def test_flatten_paths_and_nets():
    found = {path: (model, drain, gate, source, body) for path, model, drain, gate, source, body in devices()}
    assert found["xdut.x1.xn"] == ("sg13_lv_nmos", "xdut.mid", "a", "0", "0")
    assert found["xdut.x2.xp"] == ("sg13_lv_pmos", "b", "xdut.mid", "vdd", "vdd")
    assert len(found) == 4


def test_unknown_subcircuit_fails():
    with pytest.raises(stress.NetlistError):
        stress.flatten(stress.read_subcircuits(NETLIST), ["xdut a b vdd 0 nosuchcell"])


def test_port_count_mismatch_fails():
    with pytest.raises(stress.NetlistError):
        stress.flatten(stress.read_subcircuits(NETLIST), ["xdut a b vdd pair"])


def test_missing_ends_fails():
    with pytest.raises(stress.NetlistError):
        stress.read_subcircuits(".subckt leaf a y\nXN y a 0 0 sg13_lv_nmos\n")


def fake_log(pairs, values):
    lines = []
    for index, pair in enumerate(pairs):
        high, low = values[pair]
        lines.append(f"stress_hi_{index}           =  {high:.5e} at=  {index + 1:.5e}")
        lines.append(f"stress_lo_{index}           =  {low:.5e} at=  {index + 100:.5e}")
    return "\n".join(lines)


@pytest.mark.parametrize("first, second", [(1.45, 1.2), (1.2, 1.45)])
def test_worst_either_order(first, second):
    found = devices()
    pairs = stress.node_pairs(found)
    values = {pair: (0.5, -0.5) for pair in pairs}
    values[stress.pair_key("b", "vdd")] = (first, -0.1)
    values[stress.pair_key("xdut.mid", "a")] = (0.2, -second)
    results = stress.read_measures(fake_log(pairs, values), pairs)
    value, path, _, label, _ = stress.worst(found, results)
    assert value == pytest.approx(max(first, second))
    if first > second:
        assert (path, label) == ("xdut.x2.xp", "ds")
    else:
        assert (path, label) == ("xdut.x1.xn", "gd")


def test_missing_measure_fails():
    found = devices()
    pairs = stress.node_pairs(found)
    values = {pair: (0.5, -0.5) for pair in pairs}
    log = fake_log(pairs, values).splitlines()
    with pytest.raises(stress.NetlistError):
        stress.read_measures("\n".join(log[:-1]), pairs)


def test_includes_are_followed(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "outer.spice").write_text('.include "inner.spice"\n.subckt outer a\nx1 a 0 inner\n.ends\n')
    subcircuits = stress.read_subcircuits(stress.read_with_includes(tmp_path / "outer.spice"))
    assert set(subcircuits) == {"inner", "outer"}


def test_missing_include_fails(tmp_path):
    (tmp_path / "outer.spice").write_text(".include missing.spice\n")
    with pytest.raises(stress.NetlistError):
        stress.read_with_includes(tmp_path / "outer.spice")


def test_measure_lines_use_vectors_with_the_right_sign():
    lines = stress.measure_lines([("a", "b"), ("0", "c"), ("d", "0")])
    assert lines[0] == "let stress_pair = v(a) - v(b)"
    assert lines[1] == "meas tran stress_hi_0 max stress_pair"
    assert lines[2] == "meas tran stress_lo_0 min stress_pair"
    assert lines[3] == "let stress_pair = 0 - v(c)"
    assert lines[6] == "let stress_pair = v(d)"
    assert not any("," in line for line in lines)


EXTRACTED = [
    ("xdut.xcore.x3", "sg13_lv_nmos", "xdut.xcore.gp", "vdd", "xdut.xcore.xbootp_x", "0"),
    ("xdut.xcore.x4", "sg13_lv_nmos", "xdut.xcore.xbootp_x", "xdut.xcore.dis", "0", "0"),
    ("xdut.xcore.x5", "sg13_lv_pmos", "xdut.xcore.gp", "xdut.xcore.xbootp_p", "xdut.xcore.xbootp_t", "xdut.xcore.xbootp_t"),
    ("xdut.xcore.x6", "sg13_lv_nmos", "vdd", "xdut.xcore.xbootp_d1", "xdut.xcore.xbootp_t", "0"),
    ("xdut.xcore.x7", "sg13_lv_nmos", "vdd", "xdut.xcore.xbootp_d1", "xdut.xcore.xbootp_d2", "0"),
    ("xdut.xclkgen.x8", "sg13_lv_nmos", "xdut.xclkgen.g", "vdd", "xdut.xclkgen.x", "0"),
]
SCHEMATIC = [
    ("xdut.xcore.xbootn.xmk", "sg13_lv_nmos", "xdut.xcore.gn", "vdd", "xdut.xcore.xbootn.x", "0"),
    ("xdut.xcore.xbootn.xms", "sg13_lv_nmos", "inn", "xdut.xcore.gn", "holdn", "0"),
]


def test_watched_devices_found_by_their_nets():
    assert [d[0] for d in stress.by_nets(EXTRACTED, "sg13_lv_nmos", "vdd", ("g", "x"))] == ["xdut.xcore.x3"]
    assert [d[0] for d in stress.by_nets(EXTRACTED, "sg13_lv_pmos", None, ("g", "t"))] == ["xdut.xcore.x5"]
    assert [d[0] for d in stress.by_nets(EXTRACTED, "sg13_lv_nmos", "d1", ("t",))] == ["xdut.xcore.x6"]
    assert [d[0] for d in stress.by_nets(SCHEMATIC, "sg13_lv_nmos", "vdd", ("g", "x"))] == ["xdut.xcore.xbootn.xmk"]
    assert [d[0] for d in stress.by_nets(SCHEMATIC, "sg13_lv_nmos", "g", ())] == ["xdut.xcore.xbootn.xms"]


def test_watched_device_missing_gives_nothing():
    assert stress.by_nets(EXTRACTED, "sg13_lv_nmos", "g", ()) == []


KIT_CELL_NETLIST = NETLIST + """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt block in out VDD VSS
xbuf in mid VDD VSS pair
xinv out mid VDD VSS sg13g2_inv_1
.ends
"""


def test_kit_cell_devices_are_marked():
    marked = set()
    found = stress.flatten(stress.read_subcircuits(KIT_CELL_NETLIST), ["xdut a b vdd 0 block"], kit_cell_devices=marked)
    assert marked == {"xdut.xinv.xn0", "xdut.xinv.xp0"}
    assert len(found) == 6


def test_own_worst_leaves_out_kit_cells():
    marked = set()
    found = stress.flatten(stress.read_subcircuits(KIT_CELL_NETLIST), ["xdut a b vdd 0 block"], kit_cell_devices=marked)
    pairs = stress.node_pairs(found)
    values = {pair: (0.5, -0.1) for pair in pairs}
    values[stress.pair_key("b", "0")] = (1.7, -0.1)
    values[stress.pair_key("xdut.xbuf.mid", "0")] = (0.2, -1.3)
    results = stress.read_measures(fake_log(pairs, values), pairs)
    assert stress.worst(found, results)[1] in marked
    own = [device for device in found if device[0] not in marked]
    value, path, _, label, _ = stress.worst(own, results)
    assert (round(value, 3), label) == (1.3, "ds")
    assert path.startswith("xdut.xbuf.")
