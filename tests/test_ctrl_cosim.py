# Co-simulation image of the controller

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "ctrl", "cabhold_ctrl.v")
WRAPPER = os.path.join(ROOT, "rtl", "cabhold_ctrl_cosim.sv")
BENCH = os.path.join(ROOT, "tests", "ctrl_cosim_tb.sv")
CELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")


def run_bench(tmp_path, wrapper):
    # Compile the bench, the wrapper, the gate-level netlist and the kit cells
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    assert os.path.isfile(NETLIST), f"{NETLIST} is missing: run make all first"
    image = tmp_path / "ctrl_cosim.vvp"
    sources = [BENCH, str(wrapper), NETLIST, os.path.join(CELLS, "sg13g2_stdcell.v"), os.path.join(CELLS, "sg13g2_udp.v")]
    print(f"compiling {os.path.basename(str(wrapper))} with the gate-level netlist", flush=True)
    compiled = subprocess.run(
        [iverilog, "-g2012", "-s", "ctrl_cosim_tb", "-o", str(image), *sources],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    # Run it and echo each line
    print("running ctrl_cosim_tb", flush=True)
    result = subprocess.run([vvp, "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    for line in result.stdout.splitlines():
        print(line, flush=True)
    assert result.returncode == 0, f"vvp exited with {result.returncode}"
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, "no summary line"
    return int(summary.group(1)), int(summary.group(2))


def test_pin_order(tmp_path):
    passed, failed = run_bench(tmp_path, WRAPPER)
    assert passed == 7 and failed == 0


def test_swapped_sides_fail(tmp_path):
    # Swap selp and seln in a copy of the wrapper
    text = open(WRAPPER).read()
    garbled = text.replace(".selp   (pins_out[3])", ".selp   (pins_out[2x])")
    garbled = garbled.replace(".seln   (pins_out[2])", ".seln   (pins_out[3])").replace("[2x]", "[2]")
    assert garbled != text, "the wrapper's pin lines have changed; update this test"
    wrapper = tmp_path / "cabhold_ctrl_cosim.sv"
    wrapper.write_text(garbled)
    passed, failed = run_bench(tmp_path, wrapper)
    assert failed > 0
