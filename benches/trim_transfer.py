#!/usr/bin/env python3
"""Trim transfer: differential pedestal at every code"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cabhold import bench, pedestal  # noqa: E402
import trim  # noqa: E402

CODES = list(range(-pedestal.CODE_LIMIT, pedestal.CODE_LIMIT + 1))


def main():
    settings = bench.environment()

    # Run every code in one process, so a mismatch draw is shared
    pedestals = trim.measure(settings, settings["SIGNOFF_HEADER"], CODES, "transfer")

    # Fit a line through every code
    count = len(CODES)
    mean_code = sum(CODES) / count
    mean_pedestal = sum(pedestals.values()) / count
    slope = sum((code - mean_code) * (pedestals[code] - mean_pedestal) for code in CODES) \
        / sum((code - mean_code) ** 2 for code in CODES)
    offset = mean_pedestal - slope * mean_code
    worst = max(abs(pedestals[code] - offset - slope * code) for code in CODES)

    for code in CODES:
        print(f"{trim.code_name(code)} = {pedestals[code]:.5f}")
    print(f"step_mv = {slope:.5f}")
    print(f"nonlinearity_units = {worst / slope:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, pedestal.TrimError, OSError) as error:
        print(f"trim_transfer: {error}", file=sys.stderr)
        sys.exit(1)
