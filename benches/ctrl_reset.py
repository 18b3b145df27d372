"""Controller reset test"""
import argparse
import os
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cabhold import logic  # noqa: E402
from cabhold.bench import BenchError  # noqa: E402

BENCH = logic.ROOT / "benches" / "ctrl_reset_tb.sv"
SEEDS = range(1, 9)
FIELDS = ("samples", "unknown outputs", "wrong outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="gate-level netlist of cabhold_ctrl")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/ctrl/reset"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(arguments.netlist).resolve()
    logic.require([netlist])

    # Write the state loader for this netlist's flops
    cells = logic.state_cells(netlist.read_text())
    (folder / "ctrl_reset_state.svh").write_text(logic.state_loader(cells))
    logic.log(f"ctrl_reset: {len(cells)} state cells in {arguments.netlist}")

    # Compile the test with the kit's cells
    image = logic.icarus([BENCH, netlist, *logic.CELL_SOURCES], "ctrl_reset_tb", folder, "ctrl_reset",
                         includes=[folder])

    # Reset from unknown flops and from seeded states, in both modes
    starts = [("unknown", None)]
    for seed in SEEDS:
        bits = random.Random(seed).getrandbits(len(cells))
        starts.append((f"seed {seed}", f"{bits:x}"))
    totals = dict.fromkeys(FIELDS, 0)
    runs = 0
    for name, state in starts:
        for mode in (0, 1):
            plusargs = [f"+test_en={mode}"] + ([f"+state={state}"] if state else [])
            output = logic.vvp(image, folder, "ctrl_reset_run", plusargs)
            counts = logic.summary(output, "ctrl_reset_tb", FIELDS)
            if counts["samples"] == 0:
                raise BenchError(f"{name}, test_en {mode}: no samples")
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    logic.log(f"ctrl_reset: {name}, test_en {mode}: {line}")
            logic.log(f"ctrl_reset: from {name}, test_en {mode}: {counts['samples']} samples, "
                      f"{counts['unknown outputs']} unknown, {counts['wrong outputs']} wrong")
            for field in FIELDS:
                totals[field] += counts[field]
            runs += 1

    print(f"runs = {runs}")
    print(f"wrong_outputs = {totals['wrong outputs']}")
    print(f"unknown_outputs = {totals['unknown outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        logic.log(f"ctrl_reset: {error}")
        sys.exit(1)
