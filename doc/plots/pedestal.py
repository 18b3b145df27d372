#!/usr/bin/env python3
"""Pedestal before and after trim over the mismatch seeds"""
import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e79", "ss_cold": "#2e7d32", "ff_hot": "#c62828"}
LIMIT_MV = 0.8


class RunError(ValueError):
    pass


def read_sample(folder):
    """Code, pre-trim and trimmed pedestal printed by one trim run"""
    path = os.path.join(folder, "command.log")
    text = open(path).read()
    values = {}
    for name in ("code", "pretrim_mv", "residual_mv"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if not found:
            raise RunError(f"{path}: no value of {name}")
        values[name] = float(found[-1])
    return values


def read_run(run):
    """Every sample of every corner, in seed order"""
    samples = {}
    for corner in CORNERS:
        pattern = re.compile(rf"^{corner}_sample_(\d+)$")
        seeds = sorted(int(match.group(1)) for name in os.listdir(run) if (match := pattern.match(name)))
        if not seeds:
            raise RunError(f"{run}: no samples of {corner}")
        samples[corner] = [(seed, read_sample(os.path.join(run, f"{corner}_sample_{seed}"))) for seed in seeds]
    return samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the trim bench's folder of a signoff run (spec/trim)")
    parser.add_argument("label", help="the run's name, printed on the plot")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    print(f"pedestal: reading {args.run}")
    samples = read_run(args.run)

    # Plot each corner's seeds side by side
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        seeds = [seed + offset for seed, _ in samples[corner]]
        axes.scatter(seeds, [values["pretrim_mv"] for _, values in samples[corner]], marker="o",
                     facecolors="none", edgecolors=COLOURS[corner], label=f"{corner} before trim")
        axes.scatter(seeds, [values["residual_mv"] for _, values in samples[corner]], marker="s",
                     color=COLOURS[corner], s=14, label=f"{corner} after trim")
        print(f"pedestal: {corner}: {len(seeds)} seeds, worst after trim "
              f"{max(values['residual_mv'] for _, values in samples[corner]):.3f} mV")
    axes.axhline(LIMIT_MV, color="#555555", linestyle="--", linewidth=0.8)
    axes.text(0.6, LIMIT_MV, "limit after trim", va="bottom", fontsize=7, color="#555555")
    axes.set_ylim(0, 1.0)
    axes.set_xlabel("Mismatch seed")
    axes.set_ylabel("|Differential pedestal| (mV)")
    axes.set_title(f"Pedestal at zero input, code found at tt\n{args.label}", fontsize=9)
    axes.legend(fontsize=6, ncol=3, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"pedestal: wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RunError) as error:
        print(f"pedestal: {error}", file=sys.stderr)
        sys.exit(1)
