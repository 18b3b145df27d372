#!/usr/bin/env python3
"""Largest terminal voltage of every sg13_lv device of the IP"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cabhold import bench, stress  # noqa: E402

HERE = Path(__file__).resolve().parent
RUNS = ("stress_track", "stress_hold", "stress_read")
WATCHED = {
    "mc_vgs_max": (r"\.xmc$", "gs"),
    "ms_vgs_max": (r"\.xms$", "gs"),
    "mk_vds_max": (r"\.xmk$", "ds"),
    "mp_vds_max": (r"\.xmp$", "ds"),
}


def instance_lines(body):
    return [line for line in stress.logical_lines(body) if line.startswith("xdut ")]


def circuit_text(settings):
    """Every subcircuit definition that the deck sees"""
    texts = [stress.read_with_includes(settings["SIGNOFF_NETLIST"])]
    texts.append(Path(os.path.expandvars(bench.KIT_CELLS)).read_text())
    top = (bench.ROOT / "spice" / "cabhold.spice").read_text()
    texts.append(top)
    for include in re.findall(r"^\s*\.include\s+(\S+)", top, re.MULTILINE | re.IGNORECASE):
        texts.append((bench.ROOT / "spice" / include.strip("'\"")).read_text())
    return "\n".join(texts)


def pair_peak(devices, results, pattern, label):
    chosen = [device for device in devices if re.search(pattern, device[0])]
    peaks = []
    for path, _, drain, gate, source, _ in chosen:
        terminals = {"d": drain, "g": gate, "s": source}
        first, second = label
        if terminals[first] != terminals[second]:
            peaks.append(results[stress.pair_key(terminals[first], terminals[second])])
    return max(peaks) if peaks else None


def main():
    settings = bench.environment()
    subcircuits = stress.read_subcircuits(circuit_text(settings))
    combined = {}
    devices = None
    for run in RUNS:
        body = (HERE / f"{run}.sp").read_text()
        devices = stress.flatten(subcircuits, instance_lines(body))
        pairs = stress.node_pairs(devices)
        print(f"stress: {run}, {len(devices)} devices, {len(pairs)} node pairs", file=sys.stderr, flush=True)
        control = "run\n" + "\n".join(stress.measure_lines(pairs))
        text = bench.deck(f"cabhold stress {run}", settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], body, control)
        output = bench.run_ngspice(text, settings["SIGNOFF_DIR"], run)
        for pair, (value, time) in stress.read_measures(output, pairs).items():
            if pair not in combined or value > combined[pair][0]:
                combined[pair] = (value, time)

    value, path, model, label, time = stress.worst(devices, combined)
    print(f"stress: worst {path} ({model}) v{label} = {value:.4f} V at {time * 1e9:.3f} ns", file=sys.stderr)
    ranked = sorted(
        ((stress.worst([device], combined), device[0]) for device in devices), reverse=True)[:8]
    for (peak, _, _, peak_label, peak_time), name in ranked:
        print(f"stress:   {name} v{peak_label} {peak:.4f} V at {peak_time * 1e9:.3f} ns", file=sys.stderr)
    for figure, (pattern, pair_label) in WATCHED.items():
        peak = pair_peak(devices, combined, pattern, pair_label)
        if peak is not None:
            print(f"{figure} = {peak[0]:.4f}")
    print(f"worst_time_ns = {time * 1e9:.3f}")
    print(f"max_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, stress.NetlistError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
