#!/usr/bin/env python3
"""Long records, sweeps and datasheet plots on the model"""
import argparse
import csv
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as model_bench  # noqa: E402
from cabhold import bench, model, spectrum  # noqa: E402

LSB = 1.6 / 1024
LONG_RECORDS = [(1024, 249), (4096, 993)]
FREQUENCY_BINS = list(range(1, 64, 4)) + [63]
STATIC_LEVELS = 1025
TEMPERATURES = list(range(-40, 90, 5))
DROOP_NS = 1000


def params_files(path, folder):
    """The run's parameter file and a copy without noise"""
    params = model.read_params(path)
    quiet_path = Path(folder) / "quiet.params"
    model.write_params(model_bench.quiet(params), quiet_path)
    return params, Path(path), quiet_path


def long_records(runner, noisy_path, quiet_path, folder):
    rows = []
    for count, signal_bin in LONG_RECORDS:
        quiet = model_bench.run_record(runner, quiet_path, signal_bin, folder, f"quiet_{count}", count=count)
        noisy = model_bench.run_record(runner, noisy_path, signal_bin, folder, f"noisy_{count}", count=count)
        distortion = spectrum.figures(quiet, signal_bin)
        rows.append({
            "samples": count, "bin": signal_bin, "frequency_mhz": signal_bin / count * 20.0,
            "sfdr_db": distortion["sfdr_db"], "hd2_dbc": distortion["hd2_dbc"], "hd3_dbc": distortion["hd3_dbc"],
            "sndr_db": spectrum.sndr(noisy, signal_bin),
        })
    return rows


def static_sweep(runner, quiet_path, folder):
    """Held differential against a slow sweep of DC levels, its gain, offset and worst INL"""
    out = Path(folder) / "static.txt"
    model_bench.run_command(runner + [f"+params={quiet_path}", f"+levels={STATIC_LEVELS}",
                             f"+settle={model_bench.SETTLE}", f"+out={out}"], "static sweep")
    held = spectrum.read_samples(out)[model_bench.SETTLE:]
    if len(held) != STATIC_LEVELS:
        raise bench.BenchError(f"static sweep wrote {len(held)} levels, {STATIC_LEVELS} expected")
    levels = np.linspace(-0.8, 0.8, STATIC_LEVELS)
    gain, offset = np.polyfit(levels, held, 1)
    inl = (held - (gain * levels + offset)) / LSB
    return {"levels": STATIC_LEVELS, "gain": gain, "offset_mv": offset * 1e3,
            "inl_lsb": float(np.max(np.abs(inl))), "inl_level_v": float(levels[np.argmax(np.abs(inl))])}


def frequency_sweep(runner, quiet_path, noisy_path, folder):
    rows = []
    for signal_bin in FREQUENCY_BINS:
        distortion = spectrum.figures(
            model_bench.run_record(runner, quiet_path, signal_bin, folder, f"quiet_bin{signal_bin}"), signal_bin)
        noisy = model_bench.run_record(runner, noisy_path, signal_bin, folder, f"noisy_bin{signal_bin}")
        rows.append({"bin": signal_bin, "frequency_mhz": signal_bin / model_bench.RECORD * 20.0,
                     "sfdr_db": distortion["sfdr_db"], "hd2_dbc": distortion["hd2_dbc"],
                     "hd3_dbc": distortion["hd3_dbc"], "sndr_db": spectrum.sndr(noisy, signal_bin)})
    return rows


def droop_sweep(runner, params, folder):
    """Droop over 1 us at each temperature, held at one full-scale extreme with the input at the other"""
    rows = []
    for temperature in TEMPERATURES:
        path = Path(folder) / f"droop_{temperature}.params"
        model.write_params(model_bench.quiet(params) | {"temperature": float(temperature)}, path)
        worst = 0.0
        for held, level in ((1.0, 0.2), (0.2, 1.0)):
            out = Path(folder) / f"droop_{temperature}_{held}.txt"
            model_bench.run_command(runner + [f"+params={path}", f"+droop={DROOP_NS}",
                                     f"+held={held}", f"+input={level}", f"+out={out}"],
                                    f"droop at {temperature} C")
            rows_read = np.loadtxt(out, ndmin=2)
            if rows_read.shape != (2, 2):
                raise bench.BenchError(f"droop run at {temperature} C wrote {rows_read.shape} values")
            worst = max(worst, float(np.max(np.abs(rows_read[1] - rows_read[0]))))
        rows.append({"temperature_c": temperature, "droop_mv": worst * 1e3})
    return rows


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"model_sweeps: wrote {path}", file=sys.stderr)


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise bench.BenchError(f"{path} holds no rows")
    return rows


def plot_frequency(csv_paths, png_path, labels):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for csv_path, label in zip(csv_paths, labels):
        rows = read_csv(csv_path)
        frequency = [float(row["frequency_mhz"]) for row in rows]
        line, = axes.plot(frequency, [float(row["sfdr_db"]) for row in rows], "o-", markersize=3,
                          label=f"SFDR, {label}")
        axes.plot(frequency, [float(row["sndr_db"]) for row in rows], "--", color=line.get_color(),
                  linewidth=0.8, label=f"SNDR, {label}")
    axes.axhline(62, color="grey", linewidth=0.8)
    axes.axhline(60, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("dB")
    axes.set_title("Model, full scale, 128 samples at 20 MS/s (SNDR with kT/C estimated)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"model_sweeps: wrote {png_path}", file=sys.stderr)


def plot_droop(csv_paths, png_path, labels):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for csv_path, label in zip(csv_paths, labels):
        rows = read_csv(csv_path)
        axes.plot([float(row["temperature_c"]) for row in rows], [float(row["droop_mv"]) for row in rows],
                  "o-", markersize=3, label=label)
    axes.axhline(2.0, color="grey", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Droop over 1 us (mV)")
    axes.set_title("Model, held at one full-scale extreme, input at the other", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"model_sweeps: wrote {png_path}", file=sys.stderr)


def print_frequency(rows):
    for row in rows:
        print(f"bin {row['bin']:2d} ({row['frequency_mhz']:8.5f} MHz): SFDR {row['sfdr_db']:.2f} dB, "
              f"HD2 {row['hd2_dbc']:.2f} dBc, HD3 {row['hd3_dbc']:.2f} dBc, SNDR {row['sndr_db']:.2f} dB")


def labelled(entries):
    """LABEL=PATH arguments as (label, path) pairs"""
    pairs = [entry.split("=", 1) for entry in entries]
    if any(len(pair) != 2 for pair in pairs):
        raise bench.BenchError("give each CSV as LABEL=PATH")
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    records = commands.add_parser("records", help="1,024 and 4,096 samples, static sweep, SFDR against frequency")
    records.add_argument("params")
    records.add_argument("--csv", required=True, help="SFDR against frequency, written here")
    records.add_argument("--simulator", choices=["icarus", "verilator"], default="icarus")
    frequency = commands.add_parser("frequency", help="SFDR against frequency alone")
    frequency.add_argument("params")
    frequency.add_argument("--csv", required=True)
    frequency.add_argument("--simulator", choices=["icarus", "verilator"], default="icarus")
    droop = commands.add_parser("droop", help="droop against temperature")
    droop.add_argument("params")
    droop.add_argument("--csv", required=True)
    droop.add_argument("--simulator", choices=["icarus", "verilator"], default="icarus")
    plot = commands.add_parser("plot", help="the datasheet's two plots")
    plot.add_argument("--frequency", required=True, nargs="+", help="CSVs of the frequency command, as LABEL=PATH")
    plot.add_argument("--droop", required=True, nargs="+", help="CSVs of the droop command, as LABEL=PATH")
    plot.add_argument("--out", required=True, help="folder of the PNGs")
    args = parser.parse_args(argv)

    if args.command == "plot":
        out = Path(args.out)
        frequency_pairs = labelled(args.frequency)
        plot_frequency([path for _, path in frequency_pairs], out / "model_sfdr_frequency.png",
                       [label for label, _ in frequency_pairs])
        droop_pairs = labelled(args.droop)
        plot_droop([path for _, path in droop_pairs], out / "model_droop.png", [label for label, _ in droop_pairs])
        return 0

    with tempfile.TemporaryDirectory(prefix="model_sweeps_") as folder:
        runner = model_bench.compile_model(folder, args.simulator)
        params, noisy_path, quiet_path = params_files(args.params, folder)
        print(f"model_sweeps: parameters {args.params} at {params['temperature']:.0f} C, kT/C noise "
              f"{params['noise_p'] * 1e6:.1f} uV rms a side, an estimate from .noise", file=sys.stderr)
        if args.command == "frequency":
            rows = frequency_sweep(runner, quiet_path, noisy_path, folder)
            write_csv(rows, args.csv)
            print_frequency(rows)
            return 0
        if args.command == "droop":
            rows = droop_sweep(runner, params, folder)
            write_csv(rows, args.csv)
            for row in rows:
                print(f"droop at {row['temperature_c']:4d} C: {row['droop_mv']:.4f} mV")
            return 0

        for row in long_records(runner, noisy_path, quiet_path, folder):
            print(f"record of {row['samples']} samples, bin {row['bin']} ({row['frequency_mhz']:.5f} MHz): "
                  f"SFDR {row['sfdr_db']:.2f} dB, HD2 {row['hd2_dbc']:.2f} dBc, HD3 {row['hd3_dbc']:.2f} dBc, "
                  f"SNDR {row['sndr_db']:.2f} dB")
        static = static_sweep(runner, quiet_path, folder)
        print(f"static sweep of {static['levels']} levels: gain {static['gain']:.6f}, offset {static['offset_mv']:.4f} mV, "
              f"INL {static['inl_lsb']:.4f} LSB at {static['inl_level_v']:+.4f} V")
        rows = frequency_sweep(runner, quiet_path, noisy_path, folder)
        write_csv(rows, args.csv)
        print_frequency(rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, model.ModelError, spectrum.MeasurementError, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        sys.exit(1)
