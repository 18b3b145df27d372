"""Command-bench helpers"""
import pytest

from cabhold import bench

CORNER_HEADER = """* ss_cold sample 3
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerCAP.lib cap_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=3 method=gear reltol=1e-4
.temp -40
.param vdd=1.08
.param vtrim=0.2
"""


def test_typical_header_keeps_seed_and_mismatch():
    typical = bench.typical_header(CORNER_HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in typical
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in typical
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch" in typical
    assert ".lib /kit/cornerDIO.lib dio_tt" in typical
    assert ".option seed=3 method=gear reltol=1e-4" in typical
    assert ".temp 27" in typical and ".param vdd=1.2" in typical
    assert ".param vtrim=0.2" in typical
    assert "ss" not in typical.replace("ss_cold", "")


def test_typical_header_without_models_fails():
    with pytest.raises(bench.BenchError):
        bench.typical_header(".temp 27\n")


def test_read_figures():
    output = "noise\npedestal_code_p8 = 2.5e-1\n  step_mv =  -0.4\n"
    assert bench.read_figures(output, ["pedestal_code_p8", "step_mv"]) == {"pedestal_code_p8": 0.25, "step_mv": -0.4}
    with pytest.raises(bench.BenchError):
        bench.read_figures(output, ["residual_mv"])


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
