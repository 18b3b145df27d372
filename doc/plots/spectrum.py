#!/usr/bin/env python3
"""Spectrum of the sfdr bench's record"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from cabhold import spectrum  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIGNAL_BIN = 31
SKIP = 4
COUNT = 128
SAMPLE_RATE_MHZ = 20.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the sfdr run's folder, holding samples.txt")
    parser.add_argument("label", help="the run's name, printed on the plot")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    # Read the record as the sfdr bench does
    path = os.path.join(args.run, "samples.txt")
    print(f"spectrum: reading {path}")
    samples = spectrum.read_samples(path)[SKIP:]
    if len(samples) < COUNT:
        raise spectrum.MeasurementError(f"{len(samples)} samples after settling, {COUNT} needed")
    samples = samples[:COUNT]
    result = spectrum.figures(samples, SIGNAL_BIN)

    # Scale every bin to the tone
    power = np.abs(np.fft.rfft(samples)) ** 2
    relative = 10 * np.log10(np.maximum(power, power[SIGNAL_BIN] * 1e-14) / power[SIGNAL_BIN])
    relative[0] = np.nan
    frequency = np.arange(len(power)) * SAMPLE_RATE_MHZ / COUNT

    # Plot the bins and name the harmonics
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.vlines(frequency, -140, relative, color="#1f4e79", linewidth=1.2)
    for harmonic in (2, 3):
        index = spectrum.alias(harmonic * SIGNAL_BIN, COUNT)
        axes.annotate(f"HD{harmonic}", (frequency[index], relative[index]),
                      textcoords="offset points", xytext=(0, 6), ha="center", fontsize=8)
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_title(f"Held differential output, 4.84375 MHz, 128 samples, SFDR {result['sfdr_db']:.1f} dB\n"
                   f"{args.label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"spectrum: wrote {args.output} (SFDR {result['sfdr_db']:.2f} dB)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, spectrum.MeasurementError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
