#!/usr/bin/env python3
"""Routing violations and slack of the controller's routed layout"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cabhold.ctrl_flow import ReportError, liberty_read, route_violations, worst_slack  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "ctrl" / "flow"
RESULTS = FLOW / "results" / "ihp-sg13g2" / "cabhold_ctrl" / "base"
LOGS = FLOW / "logs" / "ihp-sg13g2" / "cabhold_ctrl" / "base"
ROUTE_METRICS = LOGS / "5_2_route.json"
REPAIR_LOGS = ("4_1_cts.log", "5_2_route.log")
LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CHECKS = {
    "setup": "slow_1p08V_125C",
    "hold": "fast_1p32V_m40C",
}
FLOW_CORNERS = {"setup": "slow", "hold": "fast"}


def liberty(check):
    return Path(os.path.expandvars(LIBERTY.format(CHECKS[check])))


def slack(check, folder):
    """Worst slack of one check with the corner's Liberty alone loaded"""
    inputs = [liberty(check), RESULTS / "6_final.v", RESULTS / "6_final.spef", ROOT / "flow" / "cabhold_ctrl.sdc"]
    for path in inputs:
        if not path.is_file():
            raise ReportError(f"{path} is missing (make ctrl runs the flow)")
    environment = dict(os.environ, CTRL_LIBERTY=str(inputs[0]), CTRL_NETLIST=str(inputs[1]),
                       CTRL_SPEF=str(inputs[2]), CTRL_SDC=str(inputs[3]), CTRL_CHECK=check)
    print(f"ctrl_flow: timing {check} with {inputs[0].name}", file=sys.stderr, flush=True)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "ctrl_flow.tcl")],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    (Path(folder) / f"sta_{check}.log").write_text(output)
    if result.returncode != 0:
        raise ReportError(f"sta exited with {result.returncode} on the {check} check")
    return worst_slack(output)


def main():
    folder = os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "ctrl"))
    try:
        print(f"ctrl_flow: reading {ROUTE_METRICS.relative_to(ROOT)}", file=sys.stderr, flush=True)
        violations = route_violations(ROUTE_METRICS)

        # Check that the flow repaired against the same Liberty
        expected = {FLOW_CORNERS[check]: str(liberty(check)) for check in CHECKS}
        for name in REPAIR_LOGS:
            print(f"ctrl_flow: checking the Liberty read in {name}", file=sys.stderr, flush=True)
            liberty_read(LOGS / name, expected)

        setup = slack("setup", folder)
        hold = slack("hold", folder)
    except (ReportError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ctrl_flow: error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
