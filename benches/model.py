#!/usr/bin/env python3
"""Real-number model at one corner, from its own block simulations"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cabhold import bench, model, spectrum  # noqa: E402

RECORD = 128
SETTLE = 4
NYQUIST_BIN = 63
MAIN_BIN = 31
SOURCES = [bench.ROOT / "rtl" / "cabhold_model.sv", bench.ROOT / "benches" / "model_record.sv"]


def compile_model(folder, simulator="icarus"):
    """Build the model with its record bench; returns the command that runs it"""
    folder = Path(folder)
    sources = [str(path) for path in SOURCES]
    if simulator == "icarus":
        image = folder / "model_record.vvp"
        arguments = ["iverilog", "-g2012", "-o", str(image)] + sources
        runner = ["vvp", "-n", str(image)]
    elif simulator == "verilator":
        image = folder / "model_record"
        arguments = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                     "--top-module", "model_record", "--Mdir", str(folder / "verilator"), "-o", str(image)] + sources
        runner = [str(image)]
    else:
        raise bench.BenchError(f"unknown simulator {simulator}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise bench.BenchError(f"{simulator} failed to build the model: {result.stdout}{result.stderr}")
    return runner


def run_command(arguments, name):
    """One model run in vvp; a fatal or failed run raises"""
    print(f"model: {name}", file=sys.stderr, flush=True)
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        raise bench.BenchError(f"model run {name} failed: {output}")
    return output


def run_record(runner, params_path, signal_bin, folder, name, count=RECORD, seed=1):
    """One coherent record of the model; returns the held differential samples after settling"""
    out = Path(folder) / f"{name}.txt"
    output = run_command(runner + [f"+params={params_path}", f"+bin={signal_bin}", f"+count={count}",
                          f"+settle={SETTLE}", f"+seed={seed}", f"+out={out}"], f"{name}, bin {signal_bin} of {count}")
    (Path(folder) / f"{name}.log").write_text(output)
    samples = spectrum.read_samples(out)[SETTLE:]
    if len(samples) != count:
        raise bench.BenchError(f"model run {name} wrote {len(samples)} samples, {count} expected")
    return samples


def quiet(params):
    """The same parameters without kT/C noise, since the transistor benches are noise-free in transient"""
    return params | {"noise_p": 0.0, "noise_n": 0.0}


def prepare(settings):
    """Block simulations, both parameter files and the compiled model"""
    folder = Path(settings["SIGNOFF_DIR"])
    params, report = model.simulate(settings)
    noisy_path, quiet_path = folder / "model.params", folder / "model_quiet.params"
    model.write_params(params, noisy_path)
    model.write_params(quiet(params), quiet_path)
    for side in model.SIDES:
        fits = report[side]
        print(f"model: {side} Ron {fits['ron'].min():.1f} to {fits['ron'].max():.1f} ohm, "
              f"cut-off {fits['cut_delays'].min():.4f} to {fits['cut_delays'].max():.4f} ns after clk, "
              f"fit residuals {fits['pedestal_residual'] * 1e6:.2f} uV and {fits['cut_residual'] * 1e3:.2f} ps",
              file=sys.stderr)
    return params, report, noisy_path, quiet_path, compile_model(folder)


def main():
    settings = bench.environment()
    folder = settings["SIGNOFF_DIR"]
    params, report, noisy_path, quiet_path, runner = prepare(settings)

    # Near Nyquist (sfdr_nyquist) and the main frequency
    figures = {}
    for label, signal_bin in (("", NYQUIST_BIN), ("main_", MAIN_BIN)):
        distortion = spectrum.figures(run_record(runner, quiet_path, signal_bin, folder, f"{label}quiet"), signal_bin)
        noisy = run_record(runner, noisy_path, signal_bin, folder, f"{label}noisy")
        figures[f"{label}sfdr_db"] = distortion["sfdr_db"]
        figures[f"{label}hd3_dbc"] = distortion["hd3_dbc"]
        figures[f"{label}spur_bin"] = distortion["spur_bin"]
        figures[f"{label}sndr_with_estimated_noise_db"] = spectrum.sndr(noisy, signal_bin)
        figures[f"{label}sfdr_with_noise_db"] = spectrum.figures(noisy, signal_bin)["sfdr_db"]

    print(f"model: SFDR is taken without noise; SNDR carries kT/C noise of {params['noise_p'] * 1e6:.1f} and "
          f"{params['noise_n'] * 1e6:.1f} uV rms, an estimate from .noise", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"estimated_noise_uv = {report['noise_differential'] * 1e6:.2f}")
    print(f"trim_step_mv = {(params['trim_step_p'] + params['trim_step_n']) / 2 * 1e3:.4f}")
    print(f"ron_max_ohm = {max(report[side]['ron'].max() for side in model.SIDES):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, model.ModelError, spectrum.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
