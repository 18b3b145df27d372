#!/usr/bin/env python3
"""SFDR of the sfdr bench's record"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cabhold import spectrum  # noqa: E402

# Drop four settling samples, keep 128 (bin 31)
run = os.environ.get("SIGNOFF_DIR", ".")
print(f"sfdr_post: reading {run}/samples.txt", file=sys.stderr)
sys.exit(spectrum.main([os.path.join(run, "samples.txt"), "--bin", "31", "--skip", "4", "--count", "128"]))
