#!/usr/bin/env python3
"""Trim transfer: differential pedestal against the signed code"""
import argparse
import os
import re
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = range(-15, 16)


class RunError(ValueError):
    pass


def code_name(code):
    return f"pedestal_code_{code:+d}".replace("+", "p").replace("-", "m")


def read_run(folder):
    """Pedestal at each code, as the trim_transfer bench printed it"""
    path = os.path.join(folder, "command.log")
    text = open(path).read()
    pedestals = []
    for code in CODES:
        found = re.findall(rf"^{code_name(code)} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if not found:
            raise RunError(f"{path}: no pedestal at code {code:+d}")
        pedestals.append(float(found[-1]))
    return np.array(pedestals)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the trim_transfer run's folder (spec/trim_transfer/tt)")
    parser.add_argument("label", help="the run's name, printed on the plot")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    print(f"trim_transfer: reading {args.run}")
    pedestals = read_run(args.run)
    codes = np.array(CODES)
    slope, offset = np.polyfit(codes, pedestals, 1)

    # Plot the codes and the line through them
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(codes, offset + slope * codes, color="#999999", linewidth=0.8,
              label=f"line, {slope:.3f} mV per unit")
    axes.scatter(codes, pedestals, color="#1f4e79", s=14, label="pedestal at the code")
    axes.axhline(0, color="#555555", linewidth=0.5)
    axes.set_xlabel("Signed trim code (negative steps side N)")
    axes.set_ylabel("Differential pedestal (mV)")
    axes.set_title(f"Trim transfer at tt, zero input\n{args.label}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"trim_transfer: wrote {args.output} (step {slope:.4f} mV)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RunError) as error:
        print(f"trim_transfer: {error}", file=sys.stderr)
        sys.exit(1)
