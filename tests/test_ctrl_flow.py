# Figures of the controller's routed layout

import json

import pytest

from cabhold import ctrl_flow

STA_OUTPUT = """\
Startpoint: cycle_count[7]$_DFFE_PN0P_
Path Type: min
             0.0956   slack (MET)


worst_slack = 0.0956
"""


def write_metrics(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    return path


def test_route_violations(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 61, "detailedroute__route__drc_errors": 3}
    assert ctrl_flow.route_violations(write_metrics(tmp_path, json.dumps(metrics))) == 3


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": 0.5}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_route_violations_garbled(tmp_path, text):
    with pytest.raises(ctrl_flow.ReportError):
        ctrl_flow.route_violations(write_metrics(tmp_path, text))


def test_route_violations_missing(tmp_path):
    with pytest.raises(ctrl_flow.ReportError, match="cannot read"):
        ctrl_flow.route_violations(tmp_path / "5_2_route.json")


def test_worst_slack():
    assert ctrl_flow.worst_slack(STA_OUTPUT) == pytest.approx(0.0956)
    assert ctrl_flow.worst_slack("worst_slack = -1.25\n") == pytest.approx(-1.25)


@pytest.mark.parametrize("output", [
    "",
    STA_OUTPUT.replace("worst_slack = 0.0956", "worst_slack = "),
    STA_OUTPUT.replace("0.0956\n", "0.09x6\n"),
    STA_OUTPUT + "worst_slack = 0.2\n",
    "worst_slack = INF\n",
    "worst_slack = 1e+30\n",
    "Warning: There are 2 unclocked register/latch pins.\n" + STA_OUTPUT,
    "Error: cabhold_ctrl.sdc, 7 cannot find port.\n" + STA_OUTPUT,
])
def test_worst_slack_garbled(output):
    with pytest.raises(ctrl_flow.ReportError):
        ctrl_flow.worst_slack(output)


KIT = "/kit/lib/sg13g2_stdcell_{}.lib"
EXPECTED = {"slow": KIT.format("slow_1p08V_125C"), "fast": KIT.format("fast_1p32V_m40C")}


def write_log(tmp_path, lines):
    path = tmp_path / "4_1_cts.log"
    path.write_text("OpenROAD\n" + "".join(line + "\n" for line in lines) + "[INFO] done\n")
    return path


def test_liberty_read(tmp_path):
    log = write_log(tmp_path, [f"read_liberty -corner {corner} {path}" for corner, path in EXPECTED.items()])
    ctrl_flow.liberty_read(log, EXPECTED)


@pytest.mark.parametrize("lines", [
    [f"read_liberty -corner slow {EXPECTED['slow']}"],
    [f"read_liberty -corner slow /platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
     f"read_liberty -corner fast {EXPECTED['fast']}"],
    [f"read_liberty -corner slow {EXPECTED['fast']}", f"read_liberty -corner fast {EXPECTED['slow']}"],
    [f"read_liberty -corner slow {EXPECTED['slow']}", f"read_liberty -corner fast {EXPECTED['fast']}",
     "read_liberty -corner fast /platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"],
    [],
])
def test_liberty_read_other_files(tmp_path, lines):
    with pytest.raises(ctrl_flow.ReportError):
        ctrl_flow.liberty_read(write_log(tmp_path, lines), EXPECTED)


def test_liberty_read_missing_log(tmp_path):
    with pytest.raises(ctrl_flow.ReportError, match="cannot read"):
        ctrl_flow.liberty_read(tmp_path / "4_1_cts.log", EXPECTED)
