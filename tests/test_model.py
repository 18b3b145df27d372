"""Model fits and the real-number model itself"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cabhold import model

ROOT = Path(__file__).resolve().parent.parent
CAPACITANCE = 1.1e-12
STEP = 0.42e-3
FEEDTHROUGH = 1.0e-3
EDGE_DELAY = 0.08


def ron(side, v):
    x = model.side_level(side, v) - 0.6 if side == "n" else v - 0.6
    return 300.0 + 150.0 * x + (40.0 * x * x if side == "p" else 0.0)


def cut(v):
    return 0.85 - 0.12 * (v - 0.6) + 0.05 * (v - 0.6) ** 2


def pedestal(side, v):
    x = v - 0.6
    return (-8e-3 if side == "p" else -8.4e-3) + 1e-3 * x + 5e-4 * x ** 3


def tracking_figures(side_lag_sign=1.0):
    """What the tracking deck would print for a known switch"""
    figures = {}
    for cycle in range(model.CYCLES):
        figures[f"edge_{cycle}"] = (30.0 + EDGE_DELAY + model.PERIOD * cycle) * 1e-9
    for side in model.SIDES:
        sign = 1.0 if side == "p" else -1.0
        for cycle in range(model.CYCLES):
            figures[f"held_{side}_{cycle}"] = pedestal(side, 0.6)
        for index, level in enumerate(model.LEVELS):
            v = model.side_level(side, level)
            tau = (model.SOURCE_OHM + ron(side, v)) * CAPACITANCE * 1e9
            figures[f"held_{side}_{model.FIRST_LEVEL + index}"] = pedestal(side, v)
            figures[f"lag_{side}_{index}"] = -side_lag_sign * sign * model.SLOPE * tau
        for index, level in enumerate(model.RAMP_LEVELS):
            cycle = model.FIRST_RAMP + index
            v = model.side_level(side, level)
            tau = (model.SOURCE_OHM + ron(side, v)) * CAPACITANCE * 1e9
            slope = sign * model.SLOPE
            late = 30.0 + EDGE_DELAY + cut(v) - model.RAMP_CENTRE
            held = slope * late - slope * tau + pedestal(side, v) + FEEDTHROUGH * slope * (model.RAMP_AFTER - late)
            figures[f"held_{side}_{cycle}"] = held - slope * model.RAMP_AFTER
        step = 0.6 - model.side_level(side, model.RAMP_LEVELS[-1]) - sign * model.SLOPE * model.RAMP_AFTER
        base = pedestal(side, 0.6)
        figures[f"feedthrough_{side}_0"] = base
        figures[f"feedthrough_{side}_1"] = base
        figures[f"feedthrough_{side}_2"] = base + FEEDTHROUGH * step - step
    figures["held_p_%d" % model.TRIM_P] = pedestal("p", 0.6) + model.TRIM_PROBE * STEP
    figures["held_n_%d" % model.TRIM_N] = pedestal("n", 0.6) + model.TRIM_PROBE * STEP
    return figures


def leak_figures(current=0.0, shunted_nodes=30, probe_ohms=model.SHUNT_OHMS):
    """What the leakage deck would print, with the shunt drawing held / rshunt at each shunted node"""
    figures = {f"capacitance_{side}": CAPACITANCE for side in model.SIDES}
    for shunt, (ohm, probe_ohm) in enumerate(zip(model.SHUNT_OHMS, probe_ohms)):
        for temperature in model.LEAK_TEMPERATURES:
            for held in model.LEAK_LEVELS:
                for level in model.LEAK_LEVELS:
                    for side in model.SIDES:
                        name = model.shunt_name(model.leak_name(side, temperature, held, level), shunt)
                        figures[name] = current + shunted_nodes * held / ohm
                    figures[model.shunt_name(model.leak_name("probe", temperature, held, level), shunt)] = 1.0 / probe_ohm
    return figures


def noise_figures(p=62e-6, n=62e-6, spread=0.0):
    figures = {}
    for number in range(len(model.GATE_OHMS)):
        scale = 1.0 + spread * number
        figures |= {f"gate_overdrive_{number}": 0.6, f"noise_p_{number}": p * scale,
                    f"noise_n_{number}": n * scale, f"noise_differential_{number}": 88e-6 * scale}
    return figures


def test_fit_recovers_known_switch():
    params, report = model.fit(tracking_figures(), leak_figures(), noise_figures(), 27.0)
    assert params["cs_p"] == CAPACITANCE
    assert params["ron_p_0"] == pytest.approx(300.0, abs=0.01)
    assert params["ron_p_1"] == pytest.approx(150.0, abs=0.01)
    assert params["ron_p_2"] == pytest.approx(40.0, abs=0.01)
    assert params["ron_n_1"] == pytest.approx(-150.0, abs=0.01)
    for side in model.SIDES:
        assert params[f"cut_{side}_0"] == pytest.approx(0.85e-9, abs=2e-13)
        assert params[f"cut_{side}_1"] == pytest.approx(-0.12e-9, abs=2e-13)
        assert params[f"cut_{side}_2"] == pytest.approx(0.05e-9, abs=5e-13)
        assert params[f"pedestal_{side}_1"] == pytest.approx(1e-3, abs=1e-8)
        assert params[f"pedestal_{side}_3"] == pytest.approx(5e-4, abs=1e-7)
        assert params[f"feedthrough_{side}"] == pytest.approx(FEEDTHROUGH, rel=1e-6)
        assert params[f"trim_step_{side}"] == pytest.approx(STEP, rel=1e-9)
        assert params[f"noise_{side}"] == 62e-6
    assert params["pedestal_p_0"] == pytest.approx(-8e-3, abs=1e-8)
    assert params["pedestal_n_0"] == pytest.approx(-8.4e-3, abs=1e-8)
    assert report["p"]["pedestal_residual"] < 1e-9


def test_droop_before_the_read_is_added_back():
    quiet, _ = model.fit(tracking_figures(), leak_figures(), noise_figures(), 27.0)
    leaky, _ = model.fit(tracking_figures(), leak_figures(1e-9), noise_figures(), 27.0)
    expected = 1e-9 * (model.READ_OFFSET - 30.0 - EDGE_DELAY - 0.85) * 1e-9 / CAPACITANCE
    assert leaky["pedestal_p_0"] - quiet["pedestal_p_0"] == pytest.approx(expected, rel=0.02)


def test_shunt_is_taken_out_of_the_leakage():
    params, _ = model.fit(tracking_figures(), leak_figures(2e-10, shunted_nodes=33), noise_figures(), 27.0)
    for name in params:
        if name.startswith("leak_"):
            assert params[name] == pytest.approx(2e-10, rel=1e-9)


def test_shunt_option_not_taken_fails():
    with pytest.raises(model.ModelError, match="not rshunt=5e"):
        model.fit(tracking_figures(), leak_figures(probe_ohms=(1e11, 1e11)), noise_figures(), 27.0)


def test_gmin_left_by_source_stepping_fails():
    figures = leak_figures()
    figures[model.shunt_name(model.leak_name("probe", 85, 1.0, 0.2), 0)] = 1.1e-11
    with pytest.raises(model.ModelError, match="at 1 V and 85 C"):
        model.fit(tracking_figures(), figures, noise_figures(), 27.0)


def test_lag_of_the_wrong_sign_fails():
    with pytest.raises(model.ModelError):
        model.fit(tracking_figures(side_lag_sign=-1.0), leak_figures(), noise_figures(), 27.0)


def test_missing_figure_fails():
    figures = tracking_figures()
    del figures["lag_n_3"]
    with pytest.raises(model.ModelError):
        model.fit(figures, leak_figures(), noise_figures(), 27.0)


@pytest.mark.parametrize("p", [0.0, math.nan])
def test_zero_or_nan_noise_fails(p):
    with pytest.raises(model.ModelError):
        model.fit(tracking_figures(), leak_figures(), noise_figures(p=p), 27.0)


def test_noise_set_by_the_gate_resistor_fails():
    with pytest.raises(model.ModelError):
        model.fit(tracking_figures(), leak_figures(), noise_figures(spread=0.1), 27.0)


def test_read_values():
    output = "edge_0 = 3.0e-08\nnoise = 1\n"
    assert model.read_values(output, ["edge_0"]) == {"edge_0": 3.0e-08}
    with pytest.raises(model.ModelError):
        model.read_values(output, ["edge_1"])
    with pytest.raises(model.ModelError):
        model.read_values("edge_0 = x\n", ["edge_0"])
    with pytest.raises(model.ModelError):
        model.read_values("edge_0 = 1\nedge_0 = 2\n", ["edge_0"])


def test_params_file_round_trip_and_garbled(tmp_path):
    path = tmp_path / "model.params"
    model.write_params({"cs_p": 1e-12, "rsource": 50.0}, path)
    assert model.read_params(path) == {"cs_p": 1e-12, "rsource": 50.0}
    path.write_text("cs_p 1e-12 extra\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)
    path.write_text("cs_p one\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_input_points_rise_in_time():
    for side in model.SIDES:
        times = [time for time, _ in model.input_points(side)]
        assert times == sorted(times) and len(set(times)) == len(times)


# The SystemVerilog model in Icarus

def base_params(**changes):
    """Parameters with one side's every effect off, so each test turns on one"""
    params = {"rsource": 1.0, "temperature": 27.0}
    for side in model.SIDES:
        params[f"cs_{side}"] = 1e-12
        params |= {f"ron_{side}_{k}": 0.0 for k in range(4)}
        params |= {f"cut_{side}_{k}": 0.0 for k in range(3)}
        params[f"cut_{side}_0"] = 1e-12
        params |= {f"pedestal_{side}_{k}": 0.0 for k in range(5)}
        params |= {f"feedthrough_{side}": 0.0, f"trim_step_{side}": STEP, f"noise_{side}": 0.0}
        for temperature in model.LEAK_TEMPERATURES:
            for held in model.LEAK_LEVELS:
                for level in model.LEAK_LEVELS:
                    params[model.leak_name(side, temperature, held, level)] = 0.0
    return params | changes


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the model cannot be checked")
    folder = tmp_path_factory.mktemp("model")
    path = folder / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "rtl" / "cabhold_model.sv"),
                    str(ROOT / "tests" / "model_check_tb.sv")], check=True)
    return path


def run(image, tmp_path, params=None, *arguments):
    command = ["vvp", "-n", str(image)] + list(arguments)
    if params is not None:
        path = tmp_path / "check.params"
        if isinstance(params, dict):
            model.write_params(params, path)
        else:
            path.write_text(params)
        command.append(f"+params={path}")
    result = subprocess.run(command, capture_output=True, text=True)
    held = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("held", "vtest", "after"):
            held[(fields[0], int(fields[1]))] = [float(value) for value in fields[2:]]
    return result, held


def test_ideal_without_parameters(image, tmp_path):
    result, held = run(image, tmp_path)
    assert result.returncode == 0
    assert held[("held", 2)] == [0.7, 0.5]
    assert held[("vtest", 2)] == [0.7]


def test_ideal_holds_the_input_at_the_falling_edge(image, tmp_path):
    _, held = run(image, tmp_path, None, "+slope=0.01")
    assert held[("held", 2)][0] == pytest.approx(0.7, abs=1e-4)
    assert held[("held", 2)][1] == pytest.approx(0.5, abs=1e-4)


def test_pedestal_polynomial(image, tmp_path):
    params = base_params(pedestal_p_0=1e-3, pedestal_p_1=0.01, pedestal_p_3=1.0, pedestal_n_0=-2e-3)
    _, held = run(image, tmp_path, params)
    assert held[("held", 3)][0] == pytest.approx(0.7 + 1e-3 + 1e-3 + 1e-3, abs=2e-6)
    assert held[("held", 3)][1] == pytest.approx(0.5 - 2e-3, abs=2e-6)


@pytest.mark.parametrize("code, shift_p, shift_n", [(5, 5 * STEP, 0.0), (16 + 5, 0.0, 5 * STEP)])
def test_trim_steps_the_chosen_side(image, tmp_path, code, shift_p, shift_n):
    _, held = run(image, tmp_path, base_params(), f"+trim={code}")
    assert held[("held", 3)][0] - 0.7 == pytest.approx(shift_p, abs=2e-6)
    assert held[("held", 3)][1] - 0.5 == pytest.approx(shift_n, abs=2e-6)


def test_cut_after_the_edge_and_tracking_lag(image, tmp_path):
    _, late = run(image, tmp_path, base_params(cut_p_0=1e-9, cut_n_0=1e-9), "+slope=0.01")
    assert late[("held", 3)][0] - 0.7 == pytest.approx(0.01, abs=2e-4)
    assert late[("held", 3)][1] - 0.5 == pytest.approx(-0.01, abs=2e-4)
    _, lagging = run(image, tmp_path, base_params(ron_p_0=999.0), "+slope=0.01")
    assert lagging[("held", 3)][0] - 0.7 == pytest.approx(-0.01, abs=2e-4)
    assert lagging[("held", 3)][1] - 0.5 == pytest.approx(0.0, abs=2e-4)


def test_droop_and_its_temperature(image, tmp_path):
    leaks = {name: 1e-9 for name in base_params() if name.startswith("leak_")}
    _, held = run(image, tmp_path, base_params(**leaks), "+cycles=2", "+hold=1000")
    assert held[("after", 1000)][0] - held[("held", 1)][0] == pytest.approx(-1e-3, rel=0.03)
    hot = leaks | {name: 3e-9 for name in leaks if "_t85_" in name}
    _, held = run(image, tmp_path, base_params(temperature=56.0, **hot), "+cycles=2", "+hold=1000")
    assert held[("after", 1000)][1] - held[("held", 1)][1] == pytest.approx(-2e-3, rel=0.03)


def test_noise_size(image, tmp_path):
    _, held = run(image, tmp_path, base_params(noise_p=1e-3), "+cycles=400")
    errors = np.array([held[("held", cycle)][0] - 0.7 for cycle in range(400)])
    assert np.std(errors) == pytest.approx(1e-3, rel=0.15)
    assert np.all(np.array([held[("held", cycle)][1] for cycle in range(400)]) == pytest.approx(0.5, abs=1e-9))


@pytest.mark.parametrize("text", [
    "rsource 1\n",
    "".join(f"{name} 0\n" for name in base_params()) + "surplus 1\n",
    "".join(f"{name} 0\n" for name in base_params()).replace("rsource 0", "rsource"),
])
def test_missing_unknown_or_garbled_parameter_is_fatal(image, tmp_path, text):
    result, _ = run(image, tmp_path, text)
    assert result.returncode != 0 and "FATAL" in result.stdout + result.stderr


def test_unreadable_parameter_file_is_fatal(image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(image), f"+params={tmp_path / 'none.params'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "FATAL" in result.stdout + result.stderr
