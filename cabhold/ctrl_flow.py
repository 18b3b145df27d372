"""Figures of the controller's routed layout"""
import json
import math
import re

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^worst_slack = (\S+)\s*$", re.MULTILINE)
TOOL_MESSAGE = re.compile(r"^(Warning|Error)\b.*$", re.MULTILINE)
LIBERTY_READ = re.compile(r"^read_liberty -corner (\S+) (\S+)\s*$", re.MULTILINE)


class ReportError(RuntimeError):
    pass


def route_violations(path):
    """Violations left by the detailed router, from the flow's metrics of its route step"""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{path} has no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} in {path} is not a count: {count!r}")
    return count


def worst_slack(output):
    """Worst slack in ns from the output of benches/ctrl_flow.tcl"""
    messages = TOOL_MESSAGE.findall(output)
    if messages:
        raise ReportError("OpenSTA complained: " + "; ".join(
            line for line in output.splitlines() if TOOL_MESSAGE.match(line)))
    found = SLACK_LINE.findall(output)
    if len(found) != 1:
        raise ReportError(f"expected one worst_slack line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError as error:
        raise ReportError(f"cannot read the slack '{found[0]}'") from error

    # OpenSTA gives an endless slack where no path is constrained
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise ReportError(f"slack {found[0]} means no constrained path")
    return slack


def liberty_read(log, expected):
    """Check that a flow step read exactly the Liberty files of each corner that the bench times with"""
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {log}: {error}") from error
    read = {}
    for corner, path in LIBERTY_READ.findall(text):
        read.setdefault(corner, set()).add(path)
    for corner, path in expected.items():
        if read.get(corner) != {path}:
            found = ", ".join(sorted(read.get(corner, []))) or "nothing"
            raise ReportError(f"{log} reads {found} at the {corner} corner, not {path}")

