"""Mapped Verilog to kit-cell SPICE."""

import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Fillers only continue the rows and wells, and their kit subcircuits are empty
DROPPED_CELLS = {
    "sg13g2_fill_1": "filler, no devices",
    "sg13g2_fill_2": "filler, no devices",
    "sg13g2_fill_4": "filler, no devices",
    "sg13g2_fill_8": "filler, no devices",
}

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT_REF = re.compile(r"^(" + IDENT + r")\s*(?:\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\])?$")
CONSTANT = re.compile(r"^(\d+)\s*'\s*([bhdo])\s*([0-9a-fA-FxXzZ_]+)$")
RANGE = r"(?:\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]\s*)?"
DECLARATION = re.compile(r"^(input|output|inout|wire|reg)\s+" + RANGE + r"(.+)$", re.S)
MODULE = re.compile(r"^module\s+(" + IDENT + r")\s*\((.*)\)$", re.S)
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)
INSTANCE = re.compile(r"^(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$", re.S)
PIN = re.compile(r"^\.(" + IDENT + r")\s*\(\s*(.*?)\s*\)$", re.S)


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE library."""
    cells = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"no .subckt lines in {path}")
    return cells


def read_output_pins(path):
    """Return {cell: {output pin, ...}} from a Liberty file."""
    with open(path) as handle:
        text = handle.read()
    outputs = {}
    cells = list(re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", text))
    for index, cell in enumerate(cells):
        end = cells[index + 1].start() if index + 1 < len(cells) else len(text)
        body = text[cell.end():end]
        pins = outputs.setdefault(cell.group(1), set())
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", body):
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)", body[pin.end():])
            if direction is None:
                raise NetlistError(f"pin {pin.group(1)} of {cell.group(1)} has no direction in {path}")
            if direction.group(1) == "output":
                pins.add(pin.group(1))
    if not outputs:
        raise NetlistError(f"no cells in {path}")
    return outputs


def cell_definitions(path, names):
    """Return the .subckt blocks of the named cells from a SPICE library."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    blocks = {}
    current = None
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) >= 2:
            current = [line]
            blocks[fields[1]] = current
        elif current is not None:
            current.append(line)
            if fields and fields[0].lower() == ".ends":
                current = None
    missing = sorted(set(names) - set(blocks))
    if missing:
        raise NetlistError(f"no definition of {', '.join(missing)} in {path}")
    return "\n".join("\n".join(blocks[name]) for name in sorted(set(names))) + "\n"


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def split_top_level(text, separator=","):
    parts, depth, current = [], 0, []
    for char in text:
        if char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        if char == separator and depth == 0:
            parts.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    parts.append("".join(current).strip())
    return parts


def clean_name(name):
    if name.startswith("\\"):
        name = name[1:]
    return name


def spice_name(name):
    """A node name that ngspice's vector expressions can read (bus bit n[3] becomes n_3)"""
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.aliases = []

    def bits(self, name):
        """Bit names of a whole signal, most significant first."""
        if name not in self.widths:
            raise NetlistError(f"undeclared net '{name}'")
        msb, lsb = self.widths[name]
        if msb is None:
            return [name]
        step = -1 if msb >= lsb else 1
        return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]

    def expand(self, expression):
        """Bit names (or '0'/'1') of an expression, most significant first."""
        expression = expression.strip()
        if expression.startswith("{") and expression.endswith("}"):
            bits = []
            for part in split_top_level(expression[1:-1]):
                bits.extend(self.expand(part))
            return bits
        match = CONSTANT.match(expression)
        if match:
            width, base, digits = int(match.group(1)), match.group(2), match.group(3)
            digits = digits.replace("_", "")
            if re.search(r"[xXzZ]", digits):
                raise NetlistError(f"undefined constant '{expression}'")
            value = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[base])
            return [str((value >> bit) & 1) for bit in range(width - 1, -1, -1)]
        match = BIT_REF.match(expression)
        if not match:
            raise NetlistError(f"cannot parse net expression '{expression}'")
        name = clean_name(match.group(1))
        if match.group(2) is None:
            return self.bits(name)
        high = int(match.group(2))
        low = int(match.group(3)) if match.group(3) is not None else high
        step = -1 if high >= low else 1
        every = set(self.bits(name))
        selected = [f"{name}[{index}]" for index in range(high, low + step, step)]
        for bit in selected:
            if bit not in every:
                raise NetlistError(f"bit '{bit}' outside the declared range")
        return selected


def parse_verilog(text):
    text = strip_comments(text)
    statements = [statement.strip() for statement in text.split(";")]
    module = None
    ended = False
    for statement in statements:
        if not statement:
            continue
        statement = " ".join(statement.split())

        # Close the module
        if statement.startswith("endmodule"):
            if module is None or ended:
                raise NetlistError("endmodule without module")
            ended = True
            statement = statement[len("endmodule"):].strip()
            if not statement:
                continue

        if statement.startswith("module "):
            if module is not None:
                raise NetlistError("more than one module; flatten the design first")
            match = MODULE.match(statement)
            if not match:
                raise NetlistError(f"cannot parse module header: {statement}")
            ports = [clean_name(port) for port in split_top_level(match.group(2)) if port]
            module = Module(clean_name(match.group(1)), ports)
            continue

        if module is None or ended:
            raise NetlistError(f"statement outside a module: {statement}")

        match = DECLARATION.match(statement)
        if match:
            kind = match.group(1)
            msb = int(match.group(2)) if match.group(2) is not None else None
            lsb = int(match.group(3)) if match.group(3) is not None else None
            for name in split_top_level(match.group(4)):
                if not re.fullmatch(IDENT, name):
                    raise NetlistError(f"cannot parse declaration: {statement}")
                name = clean_name(name)
                module.widths[name] = (msb, lsb)
                if kind in ("input", "output", "inout"):
                    module.directions[name] = kind
            continue

        match = ASSIGN.match(statement)
        if match:
            module.aliases.append((match.group(1), match.group(2)))
            continue

        match = INSTANCE.match(statement)
        if match:
            pins = {}
            connections = match.group(3).strip()
            for connection in split_top_level(connections) if connections else []:
                pin = PIN.match(connection)
                if not pin:
                    raise NetlistError(
                        f"cannot parse pin '{connection}' of {match.group(2)}")
                pins[clean_name(pin.group(1))] = pin.group(2)
            module.instances.append((match.group(1), clean_name(match.group(2)), pins))
            continue

        raise NetlistError(f"cannot parse statement: {statement}")

    if module is None:
        raise NetlistError("no module found")
    if not ended:
        raise NetlistError(f"module {module.name} has no endmodule")
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port '{port}' has no direction")
    return module


class Nets:
    """Union-find of bit nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def convert(text, cell_ports, output_pins=None, dropped=None, order=None):
    """Return the SPICE text of one .subckt for a mapped Verilog module.

    An output pin that the netlist leaves out gets a node of its own, as on a clock tree's
    dummy load; any other missing pin is an error. Instances of DROPPED_CELLS are left out
    and counted in dropped. order lists the subcircuit's ports (default: the module's order).
    """
    output_pins = output_pins or {}
    module = parse_verilog(text)
    for supply in SUPPLIES:
        if supply in module.widths:
            raise NetlistError(f"net '{supply}' clashes with a supply port")

    # Merge aliased nets
    nets = Nets()
    for left, right in module.aliases:
        left_bits, right_bits = module.expand(left), module.expand(right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"width mismatch in assign {left} = {right}")
        for left_bit, right_bit in zip(left_bits, right_bits):
            if left_bit in "01" or right_bit in "01":
                raise NetlistError(
                    f"constant in assign {left} = {right}; map constants to tie cells")
            nets.join(left_bit, right_bit)

    # Name each merged net after its port, else its first public name
    port_bits = []
    for port in module.ports:
        port_bits.extend(module.bits(port))
    groups = {}
    for bit in list(nets.parent):
        groups.setdefault(nets.find(bit), []).append(bit)
    names = {}
    for members in groups.values():
        ports = [bit for bit in members if bit in port_bits]
        if len(ports) > 1:
            raise NetlistError(f"ports {', '.join(ports)} are shorted by assign")
        public = sorted(bit for bit in members if not bit.startswith("_"))
        chosen = ports[0] if ports else (public[0] if public else sorted(members)[0])
        for bit in members:
            names[bit] = chosen

    def net_of(bit):
        return spice_name(names.get(bit, bit))

    # Check net names survive the translation
    seen = {}
    for name in module.widths:
        for bit in module.bits(name):
            spiced = spice_name(bit)
            if seen.setdefault(spiced, bit) != bit:
                raise NetlistError(f"nets '{seen[spiced]}' and '{bit}' map to one name")

    # Write the instances
    lines = []
    for cell, instance, pins in module.instances:
        if cell in DROPPED_CELLS:
            if dropped is not None:
                dropped[cell] = dropped.get(cell, 0) + 1
            continue
        if cell not in cell_ports:
            raise NetlistError(f"unknown cell '{cell}' (instance {instance})")
        for pin in pins:
            if pin not in cell_ports[cell]:
                raise NetlistError(f"cell '{cell}' has no pin '{pin}' (instance {instance})")
        nodes = []
        for port in cell_ports[cell]:
            if port in SUPPLIES:
                nodes.append(port)
                continue
            if port not in pins and port not in output_pins.get(cell, ()):
                raise NetlistError(f"pin '{port}' of {cell} {instance} is missing")
            if pins.get(port, "") == "":
                nodes.append(spice_name(f"{instance}_{port}_open"))
                continue
            bits = module.expand(pins[port])
            if len(bits) != 1:
                raise NetlistError(f"pin '{port}' of {instance} is not one bit wide")
            if bits[0] in "01":
                raise NetlistError(
                    f"constant on pin '{port}' of {instance}; map constants to tie cells")
            nodes.append(net_of(bits[0]))
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")

    ports = [spice_name(bit) for bit in port_bits]
    if order is not None:
        if sorted(order) != sorted(ports):
            raise NetlistError(f"ports {' '.join(order)} differ from the module's {' '.join(ports)}")
        ports = list(order)
    ports += list(SUPPLIES)
    header = [f".subckt {module.name} {' '.join(ports)}"]
    return "\n".join(header + lines + [f".ends {module.name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cabhold.netlist",
        description="Convert a netlist of sg13g2 cells into a SPICE subcircuit.")
    parser.add_argument("verilog", help="flat netlist, such as the flow's 6_final.v")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE library with the cells' .subckt lines "
                        "(default: the kit's standard cells under $PDK_ROOT)")
    parser.add_argument("--liberty", help="Liberty file with the cells' pin directions "
                        "(default: the kit's typical standard cells under $PDK_ROOT)")
    parser.add_argument("--ports", help="the subcircuit's ports in order, separated by spaces "
                        "(default: the module's order)")
    arguments = parser.parse_args(argv)

    try:
        cells_path, liberty_path = arguments.cells, arguments.liberty
        if cells_path is None or liberty_path is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and --cells or --liberty was not given")
            cells_path = cells_path or os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
            liberty_path = liberty_path or os.path.join(os.environ["PDK_ROOT"], KIT_LIBERTY)
        print(f"netlist: reading cell ports from {cells_path}")
        cell_ports = read_cell_ports(cells_path)
        print(f"netlist: reading pin directions from {liberty_path}")
        output_pins = read_output_pins(liberty_path)
        with open(arguments.verilog) as handle:
            text = handle.read()
        dropped = {}
        order = arguments.ports.split() if arguments.ports is not None else None
        spice = convert(text, cell_ports, output_pins, dropped, order)
        used = sorted(set(re.findall(r"^X\S+ .* (\S+)$", spice, re.MULTILINE)))
        definitions = cell_definitions(cells_path, used)
    except (NetlistError, OSError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1

    with open(arguments.spice, "w") as handle:
        handle.write(f"* {os.path.basename(arguments.spice)}, converted from "
                     f"{os.path.basename(arguments.verilog)}\n")
        handle.write(spice)
        handle.write("\n* Kit cells used above, copied from the kit at build time so that the netlist\n"
                     "* stands alone where a simulator is handed it without the kit's library\n")
        handle.write(definitions)
    for cell, count in sorted(dropped.items()):
        print(f"netlist: dropped {count} x {cell} ({DROPPED_CELLS[cell]})")
    count = spice.count("\nX")
    print(f"netlist: wrote {count} instances to {arguments.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
