"""Device stress scan over a flattened netlist"""
import os
import re
import sys
from pathlib import Path

DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_PRIMITIVES = (
    "cap_cmim", "cap_rfcmim", "cparasitic", "rppd", "rhigh", "rsil",
    "sg13_hv_nmos", "sg13_hv_pmos", "dantenna", "dpantenna", "ntap1", "ptap1",
)
PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"))
KIT_CELL_PREFIX = "sg13g2_"


class NetlistError(ValueError):
    pass


# Core nets by their last name, as the schematic gives them (xbootp.t) and as
# the flat extracted core does (xbootp_t)
CORE_PATH = re.compile(r"core\.")
CORE_NETS = {
    "g": re.compile(r"\.(g|gp|gn)$"),
    "x": re.compile(r"[._]x$"),
    "t": re.compile(r"[._]t$"),
    "d1": re.compile(r"[._]d1$"),
    "vdd": re.compile(r"(^|\.)vdd$"),
}


def by_nets(devices, model, gate, channel):
    """Core devices of one model whose gate and channel nets play the given roles

    The extracted core names its devices X0, X1 and so on, so the watched ones
    are found by what they connect to. gate may be None.
    """
    found = []
    for device in devices:
        path, kind, drain, gate_net, source, _ = device
        if kind != model or not CORE_PATH.search(path):
            continue
        if gate is not None and not CORE_NETS[gate].search(gate_net):
            continue
        if all(any(CORE_NETS[role].search(net) for net in (drain, source)) for role in channel):
            found.append(device)
    return found


def logical_lines(text):
    """Join continuations and drop comments, in lower case"""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_with_includes(path, depth=0):
    """A netlist file's text followed by that of every file it includes"""
    path = Path(path)
    if depth > 8:
        raise NetlistError(f"includes nested too deep at {path}")
    if not path.is_file():
        raise NetlistError(f"missing netlist file {path}")
    text = path.read_text()
    parts = [text]
    for match in re.finditer(r'^\s*\.include\s+["\']?([^"\'\s]+)', text, re.MULTILINE | re.IGNORECASE):
        target = Path(os.path.expandvars(match.group(1)))
        if not target.is_absolute():
            target = path.parent / target
        parts.append(read_with_includes(target, depth + 1))
    return "\n".join(parts)


def read_subcircuits(text):
    """Map each subcircuit name to its ports and body lines"""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]} inside {current[0]}")
            if len(tokens) < 2:
                raise NetlistError(f"unnamed subcircuit: {line!r}")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = (tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def split_instance(line):
    """Name, nodes and subcircuit of an X line"""
    tokens = [token for token in re.split(r"\s+", line.replace(" = ", "=")) if token]
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 3:
        raise NetlistError(f"instance with too few fields: {line!r}")
    return positional[0], positional[1:-1], positional[-1]


def flatten(subcircuits, top_lines, prefix="", kit_cell_devices=None):
    """Every sg13_lv device below top_lines as (path, model, d, g, s, b)

    The paths of devices inside the kit's standard cells are added to the set
    kit_cell_devices when one is given.
    """
    devices = []
    _expand(subcircuits, top_lines, {}, "", devices, 0, kit_cell_devices, False)
    return devices


def _expand(subcircuits, lines, nets, path, devices, depth, kit_cell_devices, in_kit_cell):
    if depth > 30:
        raise NetlistError(f"hierarchy deeper than 30 levels at {path}")

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        if name in nets:
            return nets[name]
        return f"{path}{name}" if path else name

    for line in lines:
        if not line.startswith("x"):
            continue
        name, nodes, model = split_instance(line)
        mapped = [net(node) for node in nodes]
        if model in DEVICE_MODELS:
            if len(mapped) != 4:
                raise NetlistError(f"{path}{name}: {model} with {len(mapped)} nodes")
            devices.append((f"{path}{name}", model, *mapped))
            if in_kit_cell and kit_cell_devices is not None:
                kit_cell_devices.add(f"{path}{name}")
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(mapped):
                raise NetlistError(f"{path}{name}: {model} has {len(ports)} ports, instance gives {len(mapped)}")
            _expand(subcircuits, body, dict(zip(ports, mapped)), f"{path}{name}.", devices, depth + 1,
                    kit_cell_devices, in_kit_cell or model.startswith(KIT_CELL_PREFIX))
        elif model not in KIT_PRIMITIVES:
            raise NetlistError(f"{path}{name}: unknown subcircuit {model}")


def pair_key(first, second):
    return (first, second) if first <= second else (second, first)


def node_pairs(devices):
    """Unique node pairs that the devices' terminals span"""
    pairs = set()
    for _, _, drain, gate, source, _ in devices:
        terminals = {"d": drain, "g": gate, "s": source}
        for _, first, second in PAIRS:
            if terminals[first] != terminals[second]:
                pairs.add(pair_key(terminals[first], terminals[second]))
    return sorted(pairs)


def voltage(first, second):
    """Difference of two nodes as an ngspice vector expression"""
    if second == "0":
        return f"v({first})"
    if first == "0":
        return f"0 - v({second})"
    return f"v({first}) - v({second})"


def measure_lines(pairs):
    """ngspice measures of each pair's highest and lowest difference

    A control-block measure of v(a,b) fails in this ngspice build, so each
    difference is made a vector first and dropped after its two measures.
    """
    lines = []
    for index, (first, second) in enumerate(pairs):
        lines.append(f"let stress_pair = {voltage(first, second)}")
        lines.append(f"meas tran stress_hi_{index} max stress_pair")
        lines.append(f"meas tran stress_lo_{index} min stress_pair")
    return lines


MEASURE = re.compile(r"^\s*stress_(hi|lo)_(\d+)\s*=\s*(\S+)\s+at\s*=\s*(\S+)", re.MULTILINE)


def read_measures(log, pairs):
    """Largest |difference| of each pair, with its time, from an ngspice log"""
    found = {}
    for side, index, value, time in MEASURE.findall(log):
        found[(side, int(index))] = (float(value), float(time))
    results = {}
    for index, pair in enumerate(pairs):
        if ("hi", index) not in found or ("lo", index) not in found:
            raise NetlistError(f"no measure of pair {pair[0]} {pair[1]} in the log")
        high, high_time = found[("hi", index)]
        low, low_time = found[("lo", index)]
        results[pair] = (abs(high), high_time) if abs(high) >= abs(low) else (abs(low), low_time)
    return results


def worst(devices, results):
    """Worst device, terminal pair, value and time"""
    best = None
    for path, model, drain, gate, source, _ in devices:
        terminals = {"d": drain, "g": gate, "s": source}
        for label, first, second in PAIRS:
            if terminals[first] == terminals[second]:
                continue
            value, time = results[pair_key(terminals[first], terminals[second])]
            if best is None or value > best[0]:
                best = (value, path, model, label, time)
    if best is None:
        raise NetlistError("no sg13_lv device to scan")
    return best


def device_peaks(devices, results, pattern):
    """Largest stress of the devices whose path matches pattern"""
    chosen = [device for device in devices if re.search(pattern, device[0])]
    if not chosen:
        raise NetlistError(f"no device matches {pattern!r}")
    return worst(chosen, results)


if __name__ == "__main__":
    sys.exit("use benches/stress.py")
