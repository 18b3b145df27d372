#!/usr/bin/env python3
"""Block benches at the crossings"""
import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = ROOT / "build" / "crossings"
PAGE = ROOT / "doc" / "crossings.rst"

CROSSINGS = {
    "ss_lowv_hot": "ss, 1.08 V, 85 C",
    "ff_highv_cold": "ff, 1.32 V, -40 C",
    "ff_lowv_hot": "ff, 1.08 V, 85 C",
    "ss_fastpassives_cold": "ss, res, cap and hbt bcs, 1.08 V, -40 C",
    "ff_slowpassives_hot": "ff, res, cap and hbt wcs, 1.32 V, 85 C",
}

# Longest first, so the two slots stay busy to the end
BENCHES = ["function", "ctrl", "testbuf", "clkgen", "testmux", "stability"]

# Figures shown per block: (block, bench, figure, row, judged by its row)
FIGURES = [
    ("cabhold_core", "function", "error_lsb", "function", True),
    ("cabhold_core", "function", "gain", "function_gain", False),
    ("cabhold_core", "function", "offset_mv", "function_offset_mv", False),
    ("cabhold_core", "function", "gate_rise_ns", "function_gate_rise_ns", False),
    ("cabhold_testmux", "testmux", "cload_ff", "testmux_load", True),
    ("cabhold_testmux", "testmux", "cread_ff", "testmux_read_load", True),
    ("cabhold_testmux", "testmux", "leak_na", "testmux_leakage", True),
    ("cabhold_testmux", "testmux", "tin_settle_ns", "testmux_tin_settle_ns", False),
    ("cabhold_testbuf", "stability", "phase_margin_deg", "stability", True),
    ("cabhold_testbuf", "stability", "unity_gain_mhz", "stability_unity_gain_mhz", False),
    ("cabhold_testbuf", "testbuf", "settle_ns", "testbuf_settling", True),
    ("cabhold_testbuf", "testbuf", "enable_ns", "testbuf_enable_ns", False),
    ("cabhold_testbuf", "testbuf", "offset_mv", "testbuf_offset_mv", False),
    ("cabhold_testbuf", "testbuf", "ion_ua", "testbuf_ion_ua", False),
    ("cabhold_testbuf", "testbuf", "ioff_na", "testbuf_off_current", True),
    ("cabhold_clkgen", "clkgen", "track_width_ns", "clkgen_track_width", True),
    ("cabhold_clkgen", "clkgen", "hold_order_ok", "clkgen_hold_order", True),
    ("cabhold_clkgen", "clkgen", "track_order_ok", "clkgen_track_order", True),
    ("cabhold_clkgen", "clkgen", "skip_ok", "clkgen_skip", True),
    ("cabhold_clkgen", "clkgen", "trk_rise_ps", "clkgen_trk_rise_ps", False),
    ("cabhold_clkgen", "clkgen", "trk_fall_ps", "clkgen_trk_fall_ps", False),
    ("cabhold_clkgen", "clkgen", "power_uw", "clkgen_power_uw", False),
    ("cabhold_ctrl", "ctrl", "acquire_cycles", "ctrl_acquire", True),
    ("cabhold_ctrl", "ctrl", "hold_cycles", "ctrl_hold", True),
    ("cabhold_ctrl", "ctrl", "selp_ok", "ctrl_select", True),
    ("cabhold_ctrl", "ctrl", "samp_timing_ok", "ctrl_timing", True),
    ("cabhold_ctrl", "ctrl", "exit_ok", "ctrl_exit", True),
]

BLOCKS = {
    "cabhold_core": "function (benches/function.sp, whole IP, 905 ns)",
    "cabhold_testmux": "testmux (benches/blocks/cabhold_testmux_tb.sp)",
    "cabhold_testbuf": "stability (benches/stability.sp, AC through the mux) and testbuf (benches/blocks/cabhold_testbuf_tb.sp)",
    "cabhold_clkgen": "clkgen (benches/blocks/cabhold_clkgen_tb.sp)",
    "cabhold_ctrl": "ctrl (benches/blocks/cabhold_ctrl_tb.sp, kit cells as transistors, 49 cycles)",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True)
    return result.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def same_circuits(commits):
    """A sentence saying whether the runs' commits differ in any circuit or bench"""
    known = [name.split("+")[0] for name in commits]
    if len(set(known)) < 2:
        return []
    paths = ["xschem", "spice", "rtl", "flow", "benches/function.sp", "benches/stability.sp", "benches/blocks", CONFIG]
    differ = [other for other in known[1:]
              if subprocess.run(["git", "diff", "--quiet", known[0], other, "--", *paths], cwd=ROOT).returncode]
    if differ:
        return [f"The circuits or benches differ between {known[0]} and {', '.join(differ)}, so compare across them with care."]
    return ["These commits hold the same circuits, decks and configuration."]


def log_path(bench, corner):
    return OUT / bench / f"{corner}.log"


def run_one(bench, corner, head, lock):
    """Run one bench at one crossing through signoff, keeping its whole output"""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str((OUT / bench / corner).relative_to(ROOT))]
    path = log_path(bench, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    start = time.time()
    with lock:
        print(f"crossings: start {bench} at {corner}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    elapsed = time.time() - start
    path.write_text(f"# commit {head}\n# {' '.join(command)}\n{result.stdout}{result.stderr}# exit {result.returncode} after {elapsed:.0f} s\n")
    with lock:
        print(f"crossings: {bench} at {corner} exited {result.returncode} after {elapsed:.0f} s", flush=True)


def read_log(bench, corner):
    """Figures, row verdicts and faults of one run, from signoff's own summary lines"""
    path = log_path(bench, corner)
    outcome = {"commit": "", "exit": None, "seconds": None, "figures": {}, "rows": {}, "limits": {}, "faults": []}
    if not path.exists():
        outcome["faults"].append("not run")
        return outcome
    summary_seen = False
    for line in path.read_text().splitlines():
        if match := re.match(r"# commit (\S+)", line):
            outcome["commit"] = match[1][:7] if re.fullmatch(r"[0-9a-f]{40}", match[1]) else match[1]
        elif match := re.match(r"# exit (-?\d+)(?: after (\d+) s)?", line):
            outcome["exit"] = int(match[1])
            outcome["seconds"] = int(match[2]) if match[2] else None
        elif match := re.match(rf"{re.escape(bench)} {re.escape(corner)}: (.*)", line):
            summary_seen = True
            pairs = re.findall(rf"(\w+)=({NUMBER}|none|nan)(?=, |$| and )", match[1])
            if not pairs:
                outcome["faults"].append(match[1])
            for name, value in pairs:
                outcome["figures"][name] = float(value) if re.fullmatch(NUMBER, value) else math.nan
        elif match := re.match(r"row (\w+), ([\w ]+): (.*)", line):
            value = None if match[2].startswith("not") else re.match(rf"({NUMBER})(?=\s|$)", match[3])
            outcome["rows"][match[1]] = (match[2], float(value[1]) if value else None)
            if limit := re.match(rf"{NUMBER} ?(\S*) \((at [^)]*)\)", match[3]):
                outcome["limits"][match[1]] = f"{limit[2]} {limit[1]}".strip()
    if outcome["exit"] is None:
        outcome["faults"].append("run did not finish")
    if not summary_seen:
        outcome["faults"].append("no summary line from signoff")
    return outcome


def cell(outcome, figure, row, judged):
    """One table entry; anything that is not a figure with its verdict is marked as a failure"""
    if outcome["exit"] is None:
        return "FAIL (" + "; ".join(outcome["faults"]) + ")", False
    status, value = outcome["rows"].get(row, ("not judged", None))
    if value is None:
        value = outcome["figures"].get(figure)
    if value is None or math.isnan(value):
        return ("FAIL (no figure)" if outcome["faults"] else "FAIL (missing)"), False
    text = f"{value:.4g}"
    if not judged or status.startswith("met"):
        return text, True
    return f"{text} FAIL ({status})", False


def write_page(head, corners):
    outcomes = {(bench, corner): read_log(bench, corner) for bench in BENCHES for corner in corners}
    commits = sorted({outcome["commit"] for outcome in outcomes.values() if outcome["commit"]})
    lines = [
        "Crossings",
        "=========",
        "",
        "This page is generated by benches/crossings.py (``make crossings``) from the runs in",
        "build/crossings/. Do not edit it by hand.",
        "",
        f"The runs were made on {'commit' if len(commits) == 1 else 'commits'} {', '.join(commits) or 'none'}, and the page was written on {head}.",
        *same_circuits(commits),
        "Every figure comes from the schematic, through ``signoff sim benches/crossings.toml BENCH --corner",
        "NAME``. These runs stay outside CI, because benches/crossings.toml is not in signoff/.",
        "",
        "Each block's shortest bench runs at the crossings of the specification's ranges that the locked",
        "corners (tt, ss_cold and ff_hot) leave out:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Conditions",
    ]
    for corner in corners:
        lines += [f"   * - {corner}", f"     - {CROSSINGS[corner]}"]
    lines += [
        "",
        "Each block is judged by its shortest bench:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Bench",
    ]
    for block, benches in BLOCKS.items():
        lines += [f"   * - {block}", f"     - {benches}"]
    lines += [
        "",
        "The rows hold the specification's limits (function error, buffer phase margin) and the",
        "architecture's block budgets (mux load and leakage, buffer settling and off current, clock",
        "generator phase order and track width, controller counts). The [spice] options are those of",
        "signoff/cabhold.toml, so rshunt=1e11 adds up to 10 pA to the test mux leakage figure.",
        "",
        "A figure with a row of benches/crossings.toml is marked FAIL where the row is missed. A run that",
        "crashed, printed no summary or left a figure out is marked FAIL as well, never left blank.",
        "",
    ]
    failures = []
    for block in dict.fromkeys(block for block, *_ in FIGURES):
        lines += [block, "-" * len(block), "", ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Row"]
        lines += [f"     - {corner}" for corner in corners]
        for owner, bench, figure, row, judged in FIGURES:
            if owner != block:
                continue
            limits = [outcome["limits"][row] for (name, _), outcome in outcomes.items() if name == bench and row in outcome["limits"]]
            lines += [f"   * - {bench}.{figure}", f"     - {row}, {limits[0]}" if judged and limits else f"     - {row if judged else 'reported'}"]
            for corner in corners:
                text, good = cell(outcomes[bench, corner], figure, row, judged)
                lines.append(f"     - {text}")
                if not good:
                    failures.append((block, bench, figure, corner, text))
        lines.append("")
    missed = {(bench, corner) for _, bench, _, corner, _ in failures}
    broken = [(bench, corner, outcome) for (bench, corner), outcome in outcomes.items()
              if outcome["faults"] or outcome["exit"] and (bench, corner) not in missed]
    lines += ["Failures", "--------", ""]
    if not failures and not broken:
        lines += ["Every bench ran and met its rows at every crossing.", ""]
    crashed = {(bench, corner) for bench, corner, outcome in broken if outcome["faults"]}
    for block, bench, figure, corner, text in failures:
        if (bench, corner) not in crashed:
            lines.append(f"- {block}, {bench}.{figure} at {corner}: {text}")
    for bench, corner, outcome in broken:
        reason = "; ".join(outcome["faults"]) or f"signoff sim exited {outcome['exit']}"
        lines.append(f"- {bench} at {corner}, no figure: {reason}")
    lines.append("")

    # List every run with its commit
    lines += ["Runs", "----", "", ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Crossing",
              "     - Commit", "     - Exit", "     - Wall time"]
    for (bench, corner), outcome in outcomes.items():
        seconds = f"{outcome['seconds']} s" if outcome["seconds"] is not None else "not logged"
        exit_code = "not run" if outcome["exit"] is None else str(outcome["exit"])
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {outcome['commit'] or 'none'}", f"     - {exit_code}", f"     - {seconds}"]
    lines.append("")
    PAGE.write_text("\n".join(lines))
    print(f"crossings: wrote {PAGE.relative_to(ROOT)}, {len(failures)} failed figures, {len(broken)} failed runs", flush=True)
    return not failures and not broken


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=list(CROSSINGS))
    parser.add_argument("--keep", action="store_true", help="keep finished runs of this commit")
    parser.add_argument("--page-only", action="store_true", help="write the page from the runs there are")
    args = parser.parse_args()
    head = commit()
    benches = args.bench or BENCHES
    corners = args.corner or list(CROSSINGS)

    # Run each bench at each crossing, two at a time at most
    if not args.page_only:
        todo = [(bench, corner) for bench in benches for corner in corners
                if not (args.keep and read_log(bench, corner)["commit"] == head and read_log(bench, corner)["exit"] is not None)]
        print(f"crossings: {len(todo)} runs on {head}, {args.jobs} at a time", flush=True)
        lock = threading.Lock()
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for future in [pool.submit(run_one, bench, corner, head, lock) for bench, corner in todo]:
                future.result()

    return 0 if write_page(head, list(CROSSINGS)) else 1


if __name__ == "__main__":
    sys.exit(main())
