"""Latch-up and wide-line spacing margins"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as klayout_db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = sorted((ROOT / "tests" / "cases" / "rules").glob("*.txt"))

# GDS numbers typed from the kit's layer table, apart from the script's own
GDS_LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
RESULT = re.compile(r"^(\S+)\s+(met|FAIL)\s+margin\s+(none|(?:>=)?-?[0-9.]+)\s")
PLACE = re.compile(r" at \((-?[0-9.]+), (-?[0-9.]+)\) ")


def read_case(path):
    case = {"unused": [], "exit": None, "expect": [], "boxes": []}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "unused":
            case["unused"] = words[1:]
        elif words[0] == "exit":
            case["exit"] = int(words[1])
        elif words[0] == "expect" and len(words) in (4, 6):
            case["expect"].append(words[1:])
        elif words[0] in GDS_LAYERS and len(words) == 5:
            case["boxes"].append((words[0], *map(float, words[1:])))
        else:
            raise ValueError(f"{path.name}:{number}: cannot read {raw!r}")
    if case["exit"] is None:
        raise ValueError(f"{path.name}: no exit line")
    return case


def write_gds(case, path):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rules_case")
    for layer, x1, y1, x2, y2 in case["boxes"]:
        index = layout.layer(*GDS_LAYERS[layer])
        top.shapes(index).insert(klayout_db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def run(*arguments):
    completed = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                               capture_output=True, text=True, timeout=300)
    print(completed.stdout, completed.stderr)
    results = {}
    for line in completed.stdout.splitlines():
        match = RESULT.match(line)
        if match:
            place = PLACE.search(line)
            results[match.group(1)] = match.groups()[1:] + (place.groups() if place else (None, None))
    return completed.returncode, results


def test_cases_present():
    assert len(CASES) >= 23


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path, tmp_path):
    case = read_case(path)
    gds = tmp_path / "case.gds"
    write_gds(case, gds)
    arguments = [gds] + (["--unused", *case["unused"]] if case["unused"] else [])
    code, results = run(*arguments)
    assert (code != 0) == (case["exit"] != 0), f"exit {code}"

    # Compare each expected margin and place
    for rule, status, margin, *place in case["expect"]:
        assert rule in results, f"no line for {rule}"
        found_status, found_margin, x, y = results[rule]
        assert found_status == status, rule
        if margin == "none" or margin.startswith(">="):
            assert found_margin == margin, rule
        else:
            assert float(found_margin) == pytest.approx(float(margin), abs=0.0015), rule
        if place:
            assert (float(x), float(y)) == pytest.approx(tuple(map(float, place)), abs=0.0015), rule


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    code, results = run(gds)
    assert code != 0 and not results


def test_absent_file_fails(tmp_path):
    code, results = run(tmp_path / "absent.gds")
    assert code != 0 and not results


def run_with_top(tmp_path, top):
    case = read_case(ROOT / "tests" / "cases" / "rules" / "m1_space_023.txt")
    gds = tmp_path / "case.gds"
    write_gds(case, gds)
    return run(gds, "--top", top, "--unused", *case["unused"])


def test_missing_top_cell_fails(tmp_path):
    code, results = run_with_top(tmp_path, "nocell")
    assert code != 0 and not results


def test_named_top_cell(tmp_path):
    code, results = run_with_top(tmp_path, "rules_case")
    assert code == 0 and results["M1.e"][1] == "0.010"


def test_unknown_unused_layer_fails(tmp_path):
    case = read_case(ROOT / "tests" / "cases" / "rules" / "m1_space_023.txt")
    gds = tmp_path / "case.gds"
    write_gds(case, gds)
    code, results = run(gds, "--unused", "Metal9", *case["unused"])
    assert code != 0 and not results


def test_two_top_cells_need_a_name(tmp_path):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(klayout_db.DBox(0, 0, 5, 0.5))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    code, results = run(gds)
    assert code != 0 and not results


def test_hierarchy_is_flattened(tmp_path):
    # Place the narrow line from a rotated child so the 0.21 um space exists only after flattening
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(8, 0)
    top = layout.create_cell("rules_case")
    child = layout.create_cell("narrow")
    top.shapes(metal1).insert(klayout_db.DBox(0, 0, 5, 0.5))
    child.shapes(metal1).insert(klayout_db.DBox(0, 0, 0.16, 3))
    top.insert(klayout_db.DCellInstArray(child.cell_index(), klayout_db.DCplxTrans(1, 90, False, 4.16, 0.71)))
    gds = tmp_path / "hierarchy.gds"
    layout.write(str(gds))
    code, results = run(gds, "--top", "rules_case", "--unused", "Activ", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
    assert code != 0
    assert results["M1.e"][:2] == ("FAIL", "-0.010")
    assert (float(results["M1.e"][2]), float(results["M1.e"][3])) == pytest.approx((2.66, 0.605), abs=0.0015)
