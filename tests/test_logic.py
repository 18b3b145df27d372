# Controller logic benches: summaries, state loading and the reset test

import re
import subprocess
import sys

import pytest

from cabhold import logic
from cabhold.bench import BenchError

NETLIST = logic.ROOT / "build" / "ctrl" / "cabhold_ctrl.v"
FIELDS = ("checks", "failures")

SMALL_NETLIST = """
module cabhold_ctrl(clk, rst_n);
  sg13g2_inv_1 _10_ (
    .A(clk),
    .Y(clock_inverted)
  );
  sg13g2_lgcp_1 clock_gate (
    .CLK(clock_inverted),
    .GATE(enable),
    .GCLK(gated_clock)
  );
  sg13g2_dfrbpq_1 _11_ (
    .CLK(gated_clock),
    .D(_001_),
    .Q(selp),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_2 \\count[0]$reg  (
    .CLK(gated_clock),
    .D(_002_),
    .Q(count[0]),
    .Q_N(_003_),
    .RESET_B(rst_n)
  );
  sg13g2_dlygate4sd3_1 hold_fix (
    .A(_004_),
    .X(_005_)
  );
endmodule
"""


def test_summary_known_answer():
    output = "ctrl_bench_tb: reads\nFAIL: P read of 1: hold count\nctrl_bench_tb: 202 checks, 3 failures\n"
    assert logic.summary(output, "ctrl_bench_tb", FIELDS) == {"checks": 202, "failures": 3}


def test_summary_takes_the_last_line():
    output = "ctrl_bench_tb: 10 checks, 0 failures\nctrl_bench_tb: 20 checks, 2 failures\n"
    assert logic.summary(output, "ctrl_bench_tb", FIELDS) == {"checks": 20, "failures": 2}


@pytest.mark.parametrize("output", [
    "",
    "ctrl_bench_tb: reads\n",
    "ctrl_bench_tb: 202 checks\n",
    "ctrl_bench_tb: 202 checks, three failures\n",
    "ctrl_bench_tb: 202 checks, -1 failures\n",
    "ctrl_reset_tb: 202 checks, 0 failures\n",
    "ctrl_bench_tb: 202 checks, 0 failures, then a crash\n",
])
def test_summary_missing_or_garbled_fails(output):
    with pytest.raises(BenchError):
        logic.summary(output, "ctrl_bench_tb", FIELDS)


def test_summary_with_three_fields():
    output = "ctrl_reset_tb: 437 samples, 5 unknown outputs, 0 wrong outputs\n"
    counts = logic.summary(output, "ctrl_reset_tb", ("samples", "unknown outputs", "wrong outputs"))
    assert counts == {"samples": 437, "unknown outputs": 5, "wrong outputs": 0}


def test_state_cells_of_a_small_netlist():
    cells = logic.state_cells(SMALL_NETLIST)
    assert cells == [
        ("sg13g2_lgcp_1", "clock_gate", "GATE"),
        ("sg13g2_dfrbpq_1", "_11_", "D"),
        ("sg13g2_dfrbp_2", "count[0]$reg", "D"),
    ]


def test_state_cells_refuse_a_latch():
    text = SMALL_NETLIST.replace("sg13g2_dfrbpq_1 _11_", "sg13g2_dlhq_1 _11_")
    with pytest.raises(BenchError):
        logic.state_cells(text)


def test_state_cells_refuse_a_netlist_without_flops():
    with pytest.raises(BenchError):
        logic.state_cells("module empty();\n  sg13g2_inv_1 _1_ (.A(a), .Y(b));\nendmodule\n")


def test_state_loader_escapes_names_and_reads_flops_back():
    text = logic.state_loader(logic.state_cells(SMALL_NETLIST))
    assert "localparam int StateBits = 3;" in text
    assert "if (state_bits[0]) force dut.clock_gate.GATE = 1'b1; else force dut.clock_gate.GATE = 1'b0;" in text
    assert "force dut.\\count[0]$reg .CLK = 1'b1;" in text
    assert "release dut._11_.D;" in text
    assert "bits[1] = dut._11_.Q;" in text
    assert "bits[0] =" not in text


def reset_test(netlist, folder):
    print(f"running the reset test on {netlist.name}", flush=True)
    result = subprocess.run(
        [sys.executable, str(logic.ROOT / "benches" / "ctrl_reset.py"), "--netlist", str(netlist),
         "--folder", str(folder)],
        cwd=logic.ROOT, capture_output=True, text=True, timeout=300)
    print(result.stderr[-2000:], flush=True)
    assert result.returncode == 0, "the reset test did not run"
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return int(figures["unknown_outputs"]), int(figures["wrong_outputs"])


def test_reset_test_on_the_built_netlist(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make ctrl first"
    assert reset_test(NETLIST, tmp_path) == (0, 0)


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    # Tie the reset of the selp register high
    # The flow buffers the reset and the outputs, so the register is found by its name.
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make ctrl first"
    text = NETLIST.read_text()
    pattern = r"(sg13g2_dfrbpq?_\d+ \\selp\S*\s+\(\.RESET_B\()[^)]+\)"
    broken, count = re.subn(pattern, r"\g<1>1'b1)", text)
    assert count == 1, "no register named selp with a reset pin first; update this test"
    netlist = tmp_path / "cabhold_ctrl.v"
    netlist.write_text(broken)
    unknown, _ = reset_test(netlist, tmp_path / "run")
    assert unknown > 0
