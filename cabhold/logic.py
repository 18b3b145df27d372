"""Logic simulation of the controller"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cabhold.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CELL_VERILOG = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"))
CELL_SOURCES = [CELL_VERILOG / "sg13g2_stdcell.v", CELL_VERILOG / "sg13g2_udp.v"]

# Icarus prints this for every edge path of the kit cells' specify blocks, which it ignores
SPECIFY_NOTICE = "sorry: ifnone with an edge-sensitive path"

# Flops capture D on the rising edge of CLK and the clock gate latches GATE while CLK is low
STATE_CELLS = {r"sg13g2_dfrbpq?_\d+": "D", r"sg13g2_lgcp_\d+": "GATE"}
OTHER_STATE_CELLS = r"sg13g2_(?:s?df\w*|dl(?!ygate)\w*|lgcp\w*)"
MAX_STATE_BITS = 256


def log(message):
    print(message, file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, name, timeout):
    """Run one step, keep its output in the folder and fail on a non-zero exit"""
    log(f"{name}: {' '.join(str(part) for part in command)}")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: no end after {timeout} s") from error
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{name}: exit {result.returncode}\n{tail}")
    return output


def require(paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise BenchError("missing: " + ", ".join(missing))


def icarus(sources, top, folder, name, includes=()):
    """Compile with Icarus and return the image's path"""
    require(sources)
    image = Path(folder) / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    command += [f"-I{path}" for path in includes]
    output = run(command + [str(path) for path in sources], folder, f"{name}_compile", 300)
    for line in output.splitlines():
        if line.strip() and SPECIFY_NOTICE not in line:
            log(f"{name}: {line}")
    if not image.is_file():
        raise BenchError(f"{name}: iverilog wrote no image")
    return image


def vvp(image, folder, name, plusargs=()):
    """Run an Icarus image and return its output"""
    return run([tool("vvp"), "-n", str(image), *plusargs], folder, name, 600)


def verilator(sources, top, folder, name):
    """Build a Verilator binary with timing and return its path"""
    require(sources)
    objects = Path(folder) / f"{name}_obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = [tool("verilator"), "--binary", "--timing", "-j", "1", "--top-module", top,
               "-Mdir", str(objects), "-o", name]
    run(command + [str(path) for path in sources], folder, f"{name}_compile", 600)
    binary = objects / name
    if not binary.is_file():
        raise BenchError(f"{name}: Verilator wrote no binary")
    return binary


def summary(output, bench, fields):
    """The counts of a testbench's last line 'BENCH: N field, M field', each required"""
    pattern = rf"^{re.escape(bench)}: " + ", ".join(rf"(\d+) {re.escape(field)}" for field in fields) + r"\s*$"
    matches = re.findall(pattern, output, re.MULTILINE)
    if not matches:
        raise BenchError(f"{bench}: no summary line with {', '.join(fields)}")
    counts = matches[-1] if isinstance(matches[-1], tuple) else (matches[-1],)
    return dict(zip(fields, (int(count) for count in counts)))


def escape(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def state_cells(netlist_text):
    """The flops and clock gates of a netlist as (cell, instance, data pin), failing on any other storage cell"""
    cells = []
    for cell, instance in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", netlist_text, re.MULTILINE):
        if instance.startswith("\\"):
            instance = instance[1:]
        pin = next((pin for pattern, pin in STATE_CELLS.items() if re.fullmatch(pattern, cell)), None)
        if pin:
            cells.append((cell, instance, pin))
        elif re.fullmatch(OTHER_STATE_CELLS, cell):
            raise BenchError(f"{instance} is a {cell}, whose state the reset test cannot load")
    if not cells:
        raise BenchError("the netlist has no flops")
    if len(cells) > MAX_STATE_BITS:
        raise BenchError(f"{len(cells)} state cells, more than the {MAX_STATE_BITS} that the loader holds")
    return cells


def state_loader(cells, instance="dut"):
    """SystemVerilog that clocks the bits of state_bits into the state cells and reads the flops back"""
    names = [(f"{instance}.{escape(name)}", pin) for _, name, pin in cells]
    lines = [f"localparam int StateBits = {len(cells)};", "", "task load_state();"]
    for index, (path, pin) in enumerate(names):
        lines.append(f"    if (state_bits[{index}]) force {path}.{pin} = 1'b1; else force {path}.{pin} = 1'b0;")
    lines += [f"    force {path}.CLK = 1'b0;" for path, _ in names]
    lines.append("    #1;")
    lines += [f"    force {path}.CLK = 1'b1;" for path, _ in names]
    lines.append("    #1;")
    for path, pin in names:
        lines += [f"    release {path}.CLK;", f"    release {path}.{pin};"]
    lines += ["endtask", "", "function automatic logic [255:0] flop_state();", "    logic [255:0] bits = state_bits;"]
    for index, (path, pin) in enumerate(names):
        if pin == "D":
            lines.append(f"    bits[{index}] = {path}.Q;")
    lines += ["    return bits;", "endfunction", ""]
    return "\n".join(lines)
