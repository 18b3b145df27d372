"""Block simulations and fits of the real-number model"""
import math
import re
from pathlib import Path

import numpy as np

from cabhold import bench

COMMON_MODE = 0.6
SOURCE_OHM = 50.0
LEVELS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
RAMP_LEVELS = [1.0, 0.8, 0.6, 0.4, 0.2]  # descending from the last level, so each step is small
LEAK_LEVELS = [0.2, 0.6, 1.0]
LEAK_TEMPERATURES = [-40, 27, 85]
# The leakage deck runs at two simulator shunts and extrapolates to none, because the operating point does not
# converge with rshunt of 1e13 ohm or more and the 1e11 ohm shunt on the held node's many terminals draws as much
# as the devices leak, or more. A probe node checks every point, since an operating point found by source
# stepping leaves another 1e-12 S from every node to ground.
SHUNT_OHMS = (1e11, 5e10)
SHUNT_AGREEMENT = 0.01
SIDES = ("p", "n")

# Tracking deck schedule (ns)
# The bench clock's source rises at 30 + 50k, so the clk pin falls just after it. Each held value is
# read 20 ns later, as in the sfdr bench.
PERIOD = 50.0
WARM_UP = 8  # at the first level, since the boost charges over several cycles after start-up at ss_cold
FIRST_LEVEL = WARM_UP
FIRST_RAMP = FIRST_LEVEL + len(LEVELS)
TRIM_P = FIRST_RAMP + len(RAMP_LEVELS)
TRIM_N = TRIM_P + 1
CYCLES = TRIM_N + 1
TRIM_PROBE = 8
SLOPE = 0.01  # V/ns, probe ramps in track and through the hold edge
LAG_START = 11.0  # mid-track probe ramp starts here, about 6 ns into track
LAG_OFFSET = 16.0  # and crosses its level here
LAG_BELOW = 0.05
RAMP_CENTRE = 31.0  # hold-edge ramp crosses its level here, about 1 ns after the clk pin falls
RAMP_BEFORE = 6.0
RAMP_AFTER = 2.0
READ_OFFSET = 50.0
LEVEL_CHANGE = 1.0  # into each cycle, just after the previous cycle's read
FEEDTHROUGH_READS = (47.5, 50.9, 54.3)  # in the last ramp cycle, around the step to the trim level

# Gate resistors that set the floating boosted gate's level in the noise deck's operating point
GATE_OHMS = (1e7, 1e8)
NOISE_AGREEMENT = 0.02


class ModelError(RuntimeError):
    pass


def side_level(side, level):
    """The P level, or the N level mirrored about the common mode"""
    return level if side == "p" else 2 * COMMON_MODE - level


def input_points(side):
    """Piecewise-linear input of one side: DC levels with a probe ramp, edge ramps, trim cycles"""
    sign = 1.0 if side == "p" else -1.0
    points = [(0.0, side_level(side, LEVELS[0]) - sign * LAG_BELOW)]

    def hold_at(start, value):
        points.append((start, points[-1][1]))
        points.append((start + 0.2, value))

    # Levels, each with a ramp in mid-track for the tracking lag
    for index, level in enumerate(LEVELS):
        cycle = FIRST_LEVEL + index
        base = PERIOD * cycle
        value = side_level(side, level)
        below = value - sign * LAG_BELOW
        hold_at(base + LEVEL_CHANGE, below)
        points.append((base + LAG_START, below))
        points.append((base + LAG_OFFSET + 1.0, value + sign * SLOPE))
        points.append((base + LAG_OFFSET + 3.0, value))

    # Ramps through the hold edge for the sampling instant
    for index, level in enumerate(RAMP_LEVELS):
        cycle = FIRST_RAMP + index
        base = PERIOD * cycle
        value = side_level(side, level)
        centre = base + RAMP_CENTRE
        hold_at(base + LEVEL_CHANGE, value - sign * SLOPE * RAMP_BEFORE)
        points.append((centre - RAMP_BEFORE, value - sign * SLOPE * RAMP_BEFORE))
        points.append((centre + RAMP_AFTER, value + sign * SLOPE * RAMP_AFTER))

    # Trim cycles at the common mode
    hold_at(PERIOD * TRIM_P + LEVEL_CHANGE, COMMON_MODE)
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {value:.6f}" for time, value in points) + ")"


def pin_points(first_cycle, last_cycle):
    """Source of a pin driven through a kit inverter, so the pin is high from the track of the first cycle on"""
    start = PERIOD * first_cycle + 10.0
    end = PERIOD * (last_cycle + 1) + 10.0
    return f"pwl(0 {{vdd}} {start:g}n {{vdd}} {start + 0.1:g}n 0 {end:g}n 0 {end + 0.1:g}n {{vdd}})"


COMMON_BODY = """
* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtrim vtrim 0 {vtrim}

* comparator loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
"""


def tracking_body():
    """Normal-mode deck of the levels, the edge ramps and the trim cycles"""
    return "\n".join([
        COMMON_BODY,
        "* inputs from 50 ohm",
        f"vinp sourcep 0 {pwl(input_points('p'))}",
        f"vinn sourcen 0 {pwl(input_points('n'))}",
        f"rsourcep sourcep inp {SOURCE_OHM:g}",
        f"rsourcen sourcen inn {SOURCE_OHM:g}",
        "",
        "* clock and pins through kit inverters",
        "vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)",
        "xclock clk clocksource vbench 0 sg13g2_inv_2",
        "vhigh high 0 {vdd}",
        "xlow low high vbench 0 sg13g2_inv_2",
        f"vmagnitude magnitudesource 0 {pin_points(TRIM_P, TRIM_N)}",
        "xmagnitude magnitude magnitudesource vbench 0 sg13g2_inv_2",
        f"vsign signsource 0 {pin_points(TRIM_N, TRIM_N)}",
        "xsign sign signsource vbench 0 sg13g2_inv_2",
        "",
        "xdut vdd 0 vtrim inp inn holdp holdn clk low low low magnitude sign cabhold_normal",
        "",
        ".csparam supply={vdd}",
        ".save v(clk) v(holdp) v(holdn) v(sourcep) v(sourcen) v(inp) v(inn)",
    ])


def tracking_control():
    """Held errors, tracking lags and edge times, each measured against its own source"""
    stop = PERIOD * (CYCLES - 1) + READ_OFFSET + 1.0
    lines = [
        f"tran 100p {stop:g}n 0 1n",
        "let half = supply / 2",
        "let error_p = v(holdp) - v(sourcep)",
        "let error_n = v(holdn) - v(sourcen)",
    ]

    # meas prints each value with seven digits, which the bench reads
    def measure(name, vector, time):
        lines.append(f"meas tran {name} find {vector} at={time:g}n")

    for cycle in range(CYCLES):
        lines.append(f"meas tran edge_{cycle} when v(clk)=$&half fall={cycle + 1}")
        for side in SIDES:
            measure(f"held_{side}_{cycle}", f"error_{side}", PERIOD * cycle + READ_OFFSET)
    for index in range(len(LEVELS)):
        base = PERIOD * (FIRST_LEVEL + index)
        for side in SIDES:
            measure(f"lag_{side}_{index}", f"error_{side}", base + LAG_OFFSET)
    for number, time in enumerate(FEEDTHROUGH_READS):
        for side in SIDES:
            measure(f"feedthrough_{side}_{number}", f"error_{side}", PERIOD * (TRIM_P - 1) + time)
    return "\n".join(lines)


def tracking_names():
    names = [f"edge_{cycle}" for cycle in range(CYCLES)]
    for side in SIDES:
        names += [f"held_{side}_{cycle}" for cycle in range(CYCLES)]
        names += [f"lag_{side}_{index}" for index in range(len(LEVELS))]
        names += [f"feedthrough_{side}_{number}" for number in range(len(FEEDTHROUGH_READS))]
    return names


def leakage_body():
    """Hold state at DC with the held nodes forced, for their leakage and capacitance"""
    return "\n".join([
        COMMON_BODY,
        "* inputs from 50 ohm, held nodes forced by the bench",
        f"vinp sourcep 0 {COMMON_MODE}",
        f"vinn sourcen 0 {COMMON_MODE}",
        f"rsourcep sourcep inp {SOURCE_OHM:g}",
        f"rsourcen sourcen inn {SOURCE_OHM:g}",
        f"vheldp holdp 0 {COMMON_MODE} ac 1",
        f"vheldn holdn 0 {COMMON_MODE}",
        "",
        "* a node that only the simulator's shunt loads",
        "vshunt shuntprobe 0 1",
        "",
        "* clk held low through its inverter, so the switches hold",
        "vclock clocksource 0 {vdd}",
        "xclock clk clocksource vbench 0 sg13g2_inv_2",
        "vhigh high 0 {vdd}",
        "xlow low high vbench 0 sg13g2_inv_2",
        "",
        "xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal",
    ])


def leakage_control():
    """Held-node capacitance at the corner, then leakage at each table point and temperature"""
    lines = [
        "op",
        "ac lin 1 1meg 1meg",
        "let capacitance = -imag(i(vheldp)) / (2 * pi * 1e6)",
        'echo "capacitance_p = $&capacitance"',
        "destroy all",
        "alter vheldp ac = 0",
        "alter vheldn ac = 1",
        "ac lin 1 1meg 1meg",
        "let capacitance = -imag(i(vheldn)) / (2 * pi * 1e6)",
        'echo "capacitance_n = $&capacitance"',
        "destroy all",
    ]
    for shunt, ohm in enumerate(SHUNT_OHMS):
        lines.append(f"option rshunt={ohm:g}")
        for temperature in LEAK_TEMPERATURES:
            lines.append(f"option temp={temperature}")
            for held in LEAK_LEVELS:
                for level in LEAK_LEVELS:
                    lines += [
                        f"alter vheldp dc = {held}",
                        f"alter vheldn dc = {held}",
                        f"alter vinp dc = {level}",
                        f"alter vinn dc = {level}",
                        "op",
                    ]
                    for side in SIDES + ("probe",):
                        name = shunt_name(leak_name(side, temperature, held, level), shunt)
                        source = "vshunt" if side == "probe" else f"vheld{side}"
                        lines += [f"let {name} = -i({source})", f'echo "{name} = $&{name}"']
                    lines.append("destroy all")
    return "\n".join(lines)


def leak_name(side, temperature, held, level):
    return f"leak_{side}_t{temperature}_h{held:.1f}_i{level:.1f}"


def shunt_name(name, shunt):
    return f"{name}_shunt{shunt}"


def leakage_names():
    names = [f"capacitance_{side}" for side in SIDES]
    for side in SIDES + ("probe",):
        names += [shunt_name(leak_name(side, temperature, held, level), shunt) for shunt in range(len(SHUNT_OHMS))
                  for temperature in LEAK_TEMPERATURES for held in LEAK_LEVELS for level in LEAK_LEVELS]
    return names


def device_leakage(leak_figures):
    """Held-node leakage without the simulator's shunt, extrapolated linearly in its conductance to zero"""
    for shunt, ohm in enumerate(SHUNT_OHMS):
        for temperature in LEAK_TEMPERATURES:
            for held in LEAK_LEVELS:
                for level in LEAK_LEVELS:
                    current = leak_figures[shunt_name(leak_name("probe", temperature, held, level), shunt)]
                    if abs(current * ohm - 1.0) > SHUNT_AGREEMENT:
                        raise ModelError(f"the probe node drew {current:.3e} A at 1 V and {temperature} C, "
                                         f"so the shunt was not rshunt={ohm:g} alone")
    first, second = (1.0 / ohm for ohm in SHUNT_OHMS)
    leakage = {}
    for side in SIDES:
        for temperature in LEAK_TEMPERATURES:
            for held in LEAK_LEVELS:
                for level in LEAK_LEVELS:
                    name = leak_name(side, temperature, held, level)
                    at_first, at_second = (leak_figures[shunt_name(name, shunt)] for shunt in range(len(SHUNT_OHMS)))
                    leakage[name] = at_first - first * (at_second - at_first) / (second - first)
    return leakage


def noise_body():
    """Track state at DC for .noise, with the boosted gates set by large bench resistors"""
    return "\n".join([
        COMMON_BODY,
        "* KLU does not run .noise in this ngspice, so the solver goes back to Sparse",
        ".options sparse",
        "",
        "* inputs from 50 ohm",
        f"vinp sourcep 0 {COMMON_MODE} ac 1",
        f"vinn sourcen 0 {COMMON_MODE}",
        f"rsourcep sourcep inp {SOURCE_OHM:g}",
        f"rsourcen sourcen inn {SOURCE_OHM:g}",
        "",
        "* clk held high through its inverter, so the switches track",
        "vclock clocksource 0 0",
        "xclock clk clocksource vbench 0 sg13g2_inv_2",
        "vhigh high 0 {vdd}",
        "xlow low high vbench 0 sg13g2_inv_2",
        "",
        "* The boosted gates float at DC, so a large resistor gives them their tracking level; the run is",
        "* repeated with a ten times larger one to show that the resistor does not set the noise.",
        f".param gate_ohm={GATE_OHMS[0]:g}",
        f"vgate gatesource 0 {{{COMMON_MODE} + 0.8 * vdd}}",
        "rgatep gatesource xdut.xcore.gp {gate_ohm}",
        "rgaten gatesource xdut.xcore.gn {gate_ohm}",
        "",
        "xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal",
    ])


def noise_control():
    lines = []
    for number, ohm in enumerate(GATE_OHMS):
        if number:
            lines += [f"alterparam gate_ohm={ohm:g}", "reset"]
        lines += ["op", f"let gate = v(xdut.xcore.gp) - v(inp)", f'echo "gate_overdrive_{number} = $&gate"']
        for name, output in (("p", "v(holdp)"), ("n", "v(holdn)"), ("differential", "v(holdp,holdn)")):
            lines += [
                f"noise {output} vinp dec 20 1 1e12",
                "let total = onoise_total",
                f'echo "noise_{name}_{number} = $&total"',
                "destroy all",
            ]
    return "\n".join(lines)


def noise_names():
    return [f"{kind}_{number}" for number in range(len(GATE_OHMS))
            for kind in ("gate_overdrive", "noise_p", "noise_n", "noise_differential")]


def interpolate(axis, table, x):
    """Linear in a three-point table, extrapolated at the ends, as the model does"""
    k = 0 if x < axis[1] else 1
    return table[k] + (table[k + 1] - table[k]) * (x - axis[k]) / (axis[k + 1] - axis[k])


def leakage(params, side, held, level, temperature):
    """Current out of a held node (A), the model's interpolation of its table"""
    celsius = min(max(temperature, LEAK_TEMPERATURES[0]), LEAK_TEMPERATURES[-1])
    by_temperature = []
    for kelvin_point in LEAK_TEMPERATURES:
        by_held = [interpolate(LEAK_LEVELS, [params[leak_name(side, kelvin_point, h, i)] for i in LEAK_LEVELS], level)
                   for h in LEAK_LEVELS]
        by_temperature.append(interpolate(LEAK_LEVELS, by_held, held))
    return interpolate(LEAK_TEMPERATURES, by_temperature, celsius)


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value}")
    return value


def fit_noise(figures):
    """kT/C noise per side from .noise, checked against the run with the larger gate resistor"""
    result = {}
    for side in ("p", "n", "differential"):
        values = [finite(f"noise_{side}_{number}", figures[f"noise_{side}_{number}"]) for number in range(len(GATE_OHMS))]
        if min(values) <= 0.0:
            raise ModelError(f"integrated noise of {side} is {min(values)} V: the .noise run gave no noise")
        spread = abs(values[1] - values[0]) / values[0]
        if spread > NOISE_AGREEMENT:
            raise ModelError(f"noise of {side} moves by {spread:.1%} with the gate resistor, so the resistor sets it")
        result[side] = values[0]
    return result


def fit(tracking, leak_figures, noise_figures, temperature):
    """Model parameters of one corner from its block simulations"""
    for name in tracking_names():
        finite(name, tracking.get(name))
    for name in leakage_names():
        finite(name, leak_figures.get(name))
    noise = fit_noise(noise_figures)

    params = {"rsource": SOURCE_OHM, "temperature": float(temperature)}
    params |= device_leakage(leak_figures)
    report = {}
    level_index = {level: index for index, level in enumerate(LEVELS)}
    middle = level_index[COMMON_MODE]

    for side in SIDES:
        other = "n" if side == "p" else "p"
        sign = 1.0 if side == "p" else -1.0
        capacitance = leak_figures[f"capacitance_{side}"]
        if not 0.5e-12 < capacitance < 2e-12:
            raise ModelError(f"held-node capacitance of {side} is {capacitance:.3e} F, not about 1 pF")
        levels = np.array([side_level(side, level) for level in LEVELS])
        error = np.array([tracking[f"held_{side}_{FIRST_LEVEL + index}"] for index in range(len(LEVELS))])

        # Tracking time constant from the lag behind a ramp, so Ron = tau / Cs - Rsource
        tau = np.array([-tracking[f"lag_{side}_{index}"] / (sign * SLOPE) for index in range(len(LEVELS))])
        if np.any(tau <= 0.0):
            raise ModelError(f"tracking lag of {side} has the wrong sign: {tau}")
        ron = tau * 1e-9 / capacitance - SOURCE_OHM
        if np.any(ron <= 0.0):
            raise ModelError(f"on-resistance of {side} is not positive at every level, so tracking had not settled: {ron}")

        # Hold-mode feedthrough of an input step, less the drift over the same time
        first, before, after = (tracking[f"feedthrough_{side}_{number}"] for number in range(3))
        step = COMMON_MODE - side_level(side, RAMP_LEVELS[-1]) - sign * SLOPE * RAMP_AFTER
        feedthrough = ((after - before + step) - (before - first)) / step

        # Sampling instant from ramps through the hold edge, against the DC error at the same level
        cut_levels, cut_delays = [], []
        for index, level in enumerate(RAMP_LEVELS):
            cycle = FIRST_RAMP + index
            level_side = side_level(side, level)
            held = tracking[f"held_{side}_{cycle}"] + sign * SLOPE * RAMP_AFTER
            difference = held - error[level_index[level]]
            slope = sign * SLOPE
            late = (difference / slope + tau[level_index[level]] - feedthrough * RAMP_AFTER) / (1.0 - feedthrough)
            edge = tracking[f"edge_{cycle}"] * 1e9
            cut_levels.append(level_side)
            cut_delays.append(PERIOD * cycle + RAMP_CENTRE + late - edge)
        cut_levels, cut_delays = np.array(cut_levels), np.array(cut_delays)
        if np.any(cut_delays <= 0.0) or np.any(cut_delays > 10.0):
            raise ModelError(f"cut-off delays of {side} out of range: {cut_delays} ns")

        # Pedestal at the cut, adding back the droop from the cut to the read
        mean_edge = np.mean([tracking[f"edge_{FIRST_LEVEL + index}"] * 1e9 - PERIOD * (FIRST_LEVEL + index)
                             for index in range(len(LEVELS))])
        droop_ns = READ_OFFSET - mean_edge - np.mean(cut_delays)
        droop = np.array([leakage(params, side, level, level, temperature) for level in levels]) * droop_ns * 1e-9 / capacitance
        pedestal = error + droop

        # Trim unit from code 8 on this side, less what the other side moved, so the differential step is kept
        trim_cycle = TRIM_P if side == "p" else TRIM_N
        moved = tracking[f"held_{side}_{trim_cycle}"] - error[middle]
        other_moved = tracking[f"held_{other}_{trim_cycle}"] - tracking[f"held_{other}_{FIRST_LEVEL + middle}"]
        trim_step = (moved - other_moved) / TRIM_PROBE
        if not 0.05e-3 < trim_step < 2e-3:
            raise ModelError(f"trim step of {side} is {trim_step * 1e3:.4f} mV")

        x = levels - COMMON_MODE
        ron_fit = np.polynomial.polynomial.polyfit(x, ron, 3)
        cut_fit = np.polynomial.polynomial.polyfit(cut_levels - COMMON_MODE, cut_delays * 1e-9, 2)
        pedestal_fit = np.polynomial.polynomial.polyfit(x, pedestal, 4)
        params[f"cs_{side}"] = capacitance
        for k, value in enumerate(ron_fit):
            params[f"ron_{side}_{k}"] = value
        for k, value in enumerate(cut_fit):
            params[f"cut_{side}_{k}"] = value
        for k, value in enumerate(pedestal_fit):
            params[f"pedestal_{side}_{k}"] = value
        params[f"feedthrough_{side}"] = feedthrough
        params[f"trim_step_{side}"] = trim_step
        params[f"noise_{side}"] = noise[side]

        report[side] = {
            "levels": levels, "ron": ron, "pedestal": pedestal, "cut_levels": cut_levels, "cut_delays": cut_delays,
            "ron_residual": np.max(np.abs(np.polynomial.polynomial.polyval(x, ron_fit) - ron)),
            "pedestal_residual": np.max(np.abs(np.polynomial.polynomial.polyval(x, pedestal_fit) - pedestal)),
            "cut_residual": np.max(np.abs(np.polynomial.polynomial.polyval(cut_levels - COMMON_MODE, cut_fit) * 1e9 - cut_delays)),
        }
    report["noise_differential"] = noise["differential"]
    return params, report


def write_params(params, path):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.9e}\n")


def read_params(path):
    """A parameter file as the model reads it: one 'name value' a line, each name once"""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ModelError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            name, text = fields
            try:
                value = float(text)
            except ValueError:
                raise ModelError(f"{path}:{number}: {text!r} is not a number")
            if name in params:
                raise ModelError(f"{path}:{number}: {name} given twice")
            params[name] = finite(name, value)
    return params


def simulate(settings, header=None):
    """Run the three block simulations of one corner and fit the model's parameters"""
    try:
        temperature = float(settings["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ModelError(f"the run's temperature is not given: {settings.get('SIGNOFF_TEMP')!r}")
    header = header or settings["SIGNOFF_HEADER"]
    folder = Path(settings["SIGNOFF_DIR"])
    netlist = settings["SIGNOFF_NETLIST"]
    runs = {}
    for name, body, control, names in (
        ("tracking", tracking_body(), tracking_control(), tracking_names()),
        ("leakage", leakage_body(), leakage_control(), leakage_names()),
        ("noise", noise_body(), noise_control(), noise_names()),
    ):
        text = bench.deck(f"cabhold model {name}", header, netlist, body, control)
        output = bench.run_ngspice(text, folder, f"model_{name}")
        runs[name] = read_values(output, names)
    return fit(runs["tracking"], runs["leakage"], runs["noise"], temperature)


def read_values(output, names):
    """Every named value of a run, which must be printed exactly once as a number"""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if len(matches) != 1:
            raise ModelError(f"{name} printed {len(matches)} times by the run")
        try:
            values[name] = float(matches[0])
        except ValueError:
            raise ModelError(f"{name} = {matches[0]!r} is not a number")
    return values
