#!/usr/bin/env python3
"""Model SFDR against the transistors at typical, both at 4.84375 MHz"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import model as model_bench  # noqa: E402
from cabhold import bench, model, spectrum  # noqa: E402

SFDR_DECK = bench.ROOT / "benches" / "sfdr.sp"


def transistor_deck(settings):
    """The sfdr bench's own deck, with the run's header and netlist in place of its includes"""
    lines = SFDR_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\b", line, re.IGNORECASE)]
    includes = [
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {os.path.expandvars(bench.KIT_CELLS)}",
        f".include {bench.ROOT / 'spice' / 'cabhold.spice'}",
    ]
    return "\n".join([lines[0]] + includes + body) + "\n"


def main():
    settings = bench.environment()
    if settings["SIGNOFF_CORNER"] != "tt":
        raise bench.BenchError(f"the agreement is defined at tt, not at {settings['SIGNOFF_CORNER']}")
    folder = Path(settings["SIGNOFF_DIR"])

    # Model with its own block simulations
    params, report, noisy_path, quiet_path, runner = model_bench.prepare(settings)
    samples = model_bench.run_record(runner, quiet_path, model_bench.MAIN_BIN, folder, "main_quiet")
    modelled = spectrum.figures(samples, model_bench.MAIN_BIN)

    # Transistors, the core as its extracted layout
    samples_path = folder / "samples.txt"
    samples_path.unlink(missing_ok=True)
    bench.run_ngspice(transistor_deck(settings), folder, "sfdr")
    transistor_record = spectrum.record(spectrum.read_samples(samples_path), model_bench.SETTLE, model_bench.RECORD)
    measured = spectrum.figures(transistor_record, model_bench.MAIN_BIN)

    print(f"model_sfdr_db = {modelled['sfdr_db']:.4f}")
    print(f"model_hd2_dbc = {modelled['hd2_dbc']:.4f}")
    print(f"model_hd3_dbc = {modelled['hd3_dbc']:.4f}")
    print(f"transistor_sfdr_db = {measured['sfdr_db']:.4f}")
    print(f"transistor_hd2_dbc = {measured['hd2_dbc']:.4f}")
    print(f"transistor_hd3_dbc = {measured['hd3_dbc']:.4f}")
    print(f"delta_db = {abs(modelled['sfdr_db'] - measured['sfdr_db']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, model.ModelError, spectrum.MeasurementError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
