#!/usr/bin/env python3
"""Falling edges from reset release until the held output is valid"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cabhold import settle, spectrum  # noqa: E402

LSB = 1.6 / 1024

# Read the held values, one for each falling edge after release
path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "held.txt")
print(f"startup_post: reading {path}", file=sys.stderr)
try:
    held = list(spectrum.read_samples(path))
    cycles = settle.cycles_to_valid(held, LSB)
except (OSError, spectrum.MeasurementError, settle.SettleError) as error:
    print(f"startup_post: {error}", file=sys.stderr)
    sys.exit(1)
print(f"settled_v = {held[-1]:.5f}")
print(f"cycles = {cycles}")
