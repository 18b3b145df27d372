"""Controller bench around the model"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cabhold import logic  # noqa: E402
from cabhold.bench import BenchError  # noqa: E402

BENCH = logic.ROOT / "benches" / "ctrl_bench_tb.sv"
LINT = logic.ROOT / "benches" / "ctrl_bench.vlt"
RTL = logic.ROOT / "rtl" / "cabhold_ctrl.sv"
MODEL = logic.ROOT / "rtl" / "cabhold_model.sv"
FIELDS = ("checks", "failures")


def judge(output, view):
    counts = logic.summary(output, "ctrl_bench_tb", FIELDS)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            logic.log(f"ctrl_bench: {view}: {line}")
    if counts["checks"] == 0:
        raise BenchError(f"{view}: the bench made no checks")
    logic.log(f"ctrl_bench: {view}: {counts['checks']} checks, {counts['failures']} failures")
    return counts["failures"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="gate-level netlist of cabhold_ctrl")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/ctrl/bench"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run the RTL in Verilator
    logic.log("ctrl_bench: RTL in Verilator")
    binary = logic.verilator([LINT, BENCH, RTL, MODEL], "ctrl_bench_tb", folder, "ctrl_bench_rtl")
    rtl = judge(logic.run([binary], folder, "ctrl_bench_rtl", 600), "RTL")

    # Run the gate-level netlist with the kit's cells in Icarus
    logic.log(f"ctrl_bench: {arguments.netlist} in Icarus")
    sources = [BENCH, Path(arguments.netlist).resolve(), MODEL, *logic.CELL_SOURCES]
    image = logic.icarus(sources, "ctrl_bench_tb", folder, "ctrl_bench_gates")
    gates = judge(logic.vvp(image, folder, "ctrl_bench_gates"), "gate level")

    print(f"rtl_failures = {rtl}")
    print(f"gate_failures = {gates}")
    print(f"failures = {rtl + gates}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        logic.log(f"ctrl_bench: {error}")
        sys.exit(1)
