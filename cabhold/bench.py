"""Helpers for the command benches"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TYPICAL_SECTIONS = {
    "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
}


class BenchError(RuntimeError):
    pass


def environment():
    """The sign-off run's settings, failing on any that is missing"""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names} | {
        "SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", ""),
        "SIGNOFF_VTRIM": os.environ.get("SIGNOFF_VTRIM", "0.2"),
        "SIGNOFF_TEMP": os.environ.get("SIGNOFF_TEMP", ""),
    }


def typical_header(text):
    """The same header moved to typical sections, 27 C and 1.2 V, keeping the seed"""
    lines = []
    sections = 0
    for line in text.splitlines():
        match = re.match(r"(\s*\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_\w+?(_mismatch)?\s*$", line, re.IGNORECASE)
        if match:
            prefix, kind, mismatch = match.groups()
            typical = TYPICAL_SECTIONS[kind.lower()]
            if mismatch and kind.lower() != "dio":
                typical += "_mismatch"
            lines.append(prefix + typical)
            sections += 1
        elif re.match(r"\s*\.temp\b", line, re.IGNORECASE):
            lines.append(".temp 27")
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            lines.append(".param vdd=1.2")
        else:
            lines.append(line)
    if sections == 0:
        raise BenchError("header has no model sections to move to typical")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, body, control):
    """A deck from the run's header and netlist, the top level and a bench body"""
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.expandvars(KIT_CELLS)}",
        f".include {ROOT / 'spice' / 'cabhold.spice'}",
        body.strip(),
        ".control",
        "set num_threads=1",
        control.strip(),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(text, folder, name):
    """Run one deck in batch mode and return its output; a failed run raises"""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    spiceinit = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    if not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    print(f"{name}: ngspice {path}", file=sys.stderr, flush=True)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
        env=os.environ | {"PDK": "ihp-sg13g2"},
    )
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*(Error|.*fatal)", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}); see {folder / (name + '.log')}")
    return output


def read_figures(output, names):
    """Values printed as 'name = number' by a run, each required"""
    figures = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        if not matches:
            raise BenchError(f"no value of {name} in the run's output")
        figures[name] = float(matches[-1])
    return figures
