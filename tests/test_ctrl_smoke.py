# Controller RTL smoke test

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [
    os.path.join(ROOT, "tests", "ctrl_smoke_tb.sv"),
    os.path.join(ROOT, "rtl", "cabhold_ctrl.sv"),
]


def test_ctrl_smoke(tmp_path):
    # Find Icarus
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"

    # Compile the testbench and the controller
    image = tmp_path / "ctrl_smoke.vvp"
    print(f"compiling {' '.join(os.path.relpath(path, ROOT) for path in SOURCES)}", flush=True)
    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(image), *SOURCES],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(compiled.stdout + compiled.stderr, flush=True)
    assert compiled.returncode == 0, "iverilog failed"

    # Run it and echo each line
    print("running ctrl_smoke_tb", flush=True)
    result = subprocess.run(
        [vvp, "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    for line in result.stdout.splitlines():
        print(line, flush=True)
    print(result.stderr, flush=True)

    # Judge the printed results
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert result.returncode == 0, f"vvp exited with {result.returncode}"
    assert not failed, "\n".join(failed)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, "no summary line"
    assert int(summary.group(1)) > 0 and int(summary.group(2)) == 0
