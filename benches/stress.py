#!/usr/bin/env python3
"""Largest terminal voltage of every sg13_lv device of the IP"""
import os
import re
import resource
import shutil
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cabhold import bench, stress  # noqa: E402

HERE = Path(__file__).resolve().parent
RUNS = ("stress_track", "stress_hold", "stress_read", "stress_ctrl", "stress_rails")
RAIL_RUNS = ("stress_rails",)
WATCHED = {
    "mc_vgs_max": (r"\.xmc$", "gs", ("sg13_lv_nmos", "d1", ("t",))),
    "ms_vgs_max": (r"\.xms$", "gs", ("sg13_lv_nmos", "g", ())),
    "mk_vds_max": (r"\.xmk$", "ds", ("sg13_lv_nmos", "vdd", ("g", "x"))),
    "mp_vds_max": (r"\.xmp$", "ds", ("sg13_lv_pmos", None, ("g", "t"))),
}

# Series nodes of the stacks that the IP draws: the clock generator's phase and hold gates, the trim
# array's select and group NANDs, and the node below each discharge cascode
SERIES_NODES = re.compile(r"([._](h|trkb|dis|gndp|dbl|stp)_x|[._][gs][pn][0-3]?_m|xboot[pn][._]x)$")

# The co-simulated controller's pin buffers stand in for its input and output gates. They drive
# only a bridge, so their edges ring past the rails; the controller's own run scans the real cells.
STAND_INS = re.compile(r"^xdut\.x(in|out)\w+\.")
COSIM_MODEL = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def instance_lines(body):
    return [line for line in stress.logical_lines(body) if re.match(r"xdut\w*\s", line)]


def circuit_text(settings):
    """Every subcircuit definition that the deck sees"""
    texts = [stress.read_with_includes(settings["SIGNOFF_NETLIST"])]
    texts.append(Path(os.path.expandvars(bench.KIT_CELLS)).read_text())
    top = (bench.ROOT / "spice" / "cabhold.spice").read_text()
    texts.append(top)
    for include in re.findall(r"^\s*\.include\s+(\S+)", top, re.MULTILINE | re.IGNORECASE):
        texts.append((bench.ROOT / "spice" / include.strip("'\"")).read_text())
    return "\n".join(texts)


def local_top(folder):
    """The top level with the controller's compiled logic copied beside the run

    ngspice lower-cases the model line, so the logic is given by a short relative name.
    """
    top = (bench.ROOT / "spice" / "cabhold.spice").read_text()
    for built in set(COSIM_MODEL.findall(top)):
        source = bench.ROOT / built
        if not source.is_file():
            raise bench.BenchError(f"missing {source}; run make first")
        shutil.copyfile(source, Path(folder) / "cosim.vvp")
    path = Path(folder) / "cabhold_top.spice"
    path.write_text(COSIM_MODEL.sub('sim_args=["./cosim.vvp"]', top))
    return path


def pair_peak(devices, results, pattern, label, nets):
    chosen = [device for device in devices if re.search(pattern, device[0])] or stress.by_nets(devices, *nets)
    peaks = []
    for path, _, drain, gate, source, _ in chosen:
        terminals = {"d": drain, "g": gate, "s": source}
        first, second = label
        if terminals[first] != terminals[second]:
            peaks.append(results[stress.pair_key(terminals[first], terminals[second])])
    return max(peaks) if peaks else None


def device_pairs(device):
    _, _, drain, gate, source, _ = device
    terminals = {"d": drain, "g": gate, "s": source}
    return [stress.pair_key(terminals[first], terminals[second])
            for _, first, second in stress.PAIRS if terminals[first] != terminals[second]]


def scan(settings, subcircuits, run, top, kit_cell_devices):
    """Run one deck and return its devices and each node pair's peak"""
    body = (HERE / f"{run}.sp").read_text()
    devices = [device for device in stress.flatten(subcircuits, instance_lines(body), kit_cell_devices=kit_cell_devices)
               if not STAND_INS.match(device[0])]
    pairs = stress.node_pairs(devices)
    print(f"stress: {run}, {len(devices)} devices, {len(pairs)} node pairs", file=sys.stderr, flush=True)
    control = "run\n" + "\n".join(stress.measure_lines(pairs))
    text = bench.deck(f"cabhold stress {run}", settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], body, control)
    text = text.replace(f".include {bench.ROOT / 'spice' / 'cabhold.spice'}", f".include {top}")
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = bench.run_ngspice(text, settings["SIGNOFF_DIR"], run)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    for failure in COSIM_FAILURES:
        if failure in output:
            raise bench.BenchError(f"{run}: the co-simulated controller did not load ({failure})")
    results = stress.read_measures(output, pairs)
    # the deck's own timing measures, in ns, such as an input step's lead on the clock edge
    timing = re.findall(r"^\.meas\s+tran\s+(\w+_ns)\s", body, re.MULTILINE | re.IGNORECASE)
    for name, figure in bench.read_figures(output, timing).items():
        print(f"{name} = {figure:.3f}")
    value, path, model, label, time = stress.worst(devices, results)
    print(f"stress: {run} worst {path} v{label} = {value:.4f} V at {time * 1e9:.3f} ns, "
          f"{seconds:.0f} s of CPU", file=sys.stderr, flush=True)
    return devices, results


def main():
    runs = sys.argv[1:] or RUNS
    settings = bench.environment()
    subcircuits = stress.read_subcircuits(circuit_text(settings))
    top = local_top(settings["SIGNOFF_DIR"])

    # scan every run, keeping each device's worst
    devices = {}
    combined = {}
    in_range = {}
    kit_cell_devices = set()
    for run in runs:
        found, results = scan(settings, subcircuits, run, top, kit_cell_devices)
        for device in found:
            devices.setdefault(device[0], device)
        for pair, (value, time) in results.items():
            if pair not in combined or value > combined[pair][0]:
                combined[pair] = (value, time)
            if run not in RAIL_RUNS and (pair not in in_range or value > in_range[pair][0]):
                in_range[pair] = (value, time)
    devices = list(devices.values())

    # report the worst devices and the watched pairs
    value, path, model, label, time = stress.worst(devices, combined)
    print(f"stress: worst {path} ({model}) v{label} = {value:.4f} V at {time * 1e9:.3f} ns", file=sys.stderr)
    # A dummy with drain, gate and source on one net has no pair to rank
    ranked = sorted(
        ((stress.worst([device], combined), device[0]) for device in devices if device_pairs(device)),
        reverse=True)[:8]
    for (peak, _, _, peak_label, peak_time), name in ranked:
        print(f"stress:   {name} v{peak_label} {peak:.4f} V at {peak_time * 1e9:.3f} ns", file=sys.stderr)
    for figure, (pattern, pair_label, nets) in WATCHED.items():
        peak = pair_peak(devices, combined, pattern, pair_label, nets)
        if peak is not None:
            print(f"{figure} = {peak[0]:.4f}")
    print(f"worst_time_ns = {time * 1e9:.3f}")
    print(f"max_v = {value:.4f}")

    # report the worst device that the IP draws, outside the kit's standard cells
    own = [device for device in devices if device[0] not in kit_cell_devices]
    value, path, model, label, time = stress.worst(own, combined)
    print(f"stress: own worst {path} ({model}) v{label} = {value:.4f} V at {time * 1e9:.3f} ns, "
          f"{len(own)} of {len(devices)} devices outside kit cells", file=sys.stderr)
    print(f"own_worst_time_ns = {time * 1e9:.3f}")
    print(f"own_max_v = {value:.4f}")

    # and the same with the inputs inside their 0.2 to 1.0 V range
    rails = any(run in RAIL_RUNS for run in runs)
    scanned = [device for device in own if all(pair in in_range for pair in device_pairs(device))]
    if rails and scanned:
        value, path, model, label, time = stress.worst(scanned, in_range)
        print(f"stress: own worst with the inputs in range {path} ({model}) v{label} = {value:.4f} V "
              f"at {time * 1e9:.3f} ns", file=sys.stderr)
        print(f"own_in_range_max_v = {value:.4f}")

    # report the devices beside the series nodes of the IP's own stacks, with the inputs in range
    # The inputs at the rails overstress the discharge cascode whatever its gate order.
    pool, results = (scanned, in_range) if rails and scanned else (own, combined)
    stacked = [device for device in pool if SERIES_NODES.search(device[2]) or SERIES_NODES.search(device[4])]
    if not stacked:
        raise bench.BenchError("no device of the IP's own stacks was found")
    value, path, model, label, time = stress.worst(stacked, results)
    print(f"stress: own stacks worst {path} ({model}) v{label} = {value:.4f} V at {time * 1e9:.3f} ns, "
          f"{len(stacked)} devices beside series nodes", file=sys.stderr)
    print(f"stack_max_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, stress.NetlistError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
