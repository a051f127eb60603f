import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "latchup.py"
CASES = tomllib.loads((Path(__file__).parent / "cases" / "latchup_cases.toml").read_text())
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}

# The check and the drawing need KLayout's Python module, which the test's own interpreter lacks
DRAW = """
import json, sys
import klayout.db as db
path, cell_name, shapes = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)
for number, datatype, boxes in shapes:
    for x1, y1, x2, y2 in boxes:
        box = db.Box(*(int(round(value * 1000)) for value in (x1, y1, x2, y2)))
        cell.shapes(layout.layer(number, datatype)).insert(box)
layout.write(path)
"""


@pytest.fixture(scope="module")
def klayout_python():
    for name in ("KLAYOUT_PYTHON", "PYTHON_EXE"):
        candidate = os.environ.get(name)
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("neither KLAYOUT_PYTHON nor PYTHON_EXE can import klayout.db")


def draw(python, path, case, cell="case"):
    shapes = [[*LAYERS[name], case[name]] for name in LAYERS if name in case]
    subprocess.run([python, "-c", DRAW, str(path), cell, json.dumps(shapes)], check=True)
    return path


def run(python, path, cell="case"):
    result = subprocess.run([python, str(CHECK), str(path), cell], capture_output=True, text=True, timeout=300)
    sys.stdout.write(result.stdout + result.stderr)
    return result


def figures(output, rule):
    match = re.search(rf"\({rule}\): .* ([\d.]+) um2 beyond 20 um, worst ([\d.]+) um", output)
    assert match, output
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("name", ["substrate_far", "substrate_near", "well_far", "well_near"])
def test_strip_against_its_tie(klayout_python, tmp_path, name):
    case = CASES[name]
    result = run(klayout_python, draw(klayout_python, tmp_path / f"{name}.gds", case))
    rule = "LU.a" if "NWell" in case else "LU.b"
    beyond, worst = figures(result.stdout, rule)
    assert beyond == pytest.approx(case["beyond_um2"], abs=0.2)
    assert worst == pytest.approx(case["worst_um"], abs=0.3)
    if case["passes"]:
        assert result.returncode == 0
        assert result.stdout.strip().endswith("LATCHUP PASS")
    else:
        assert result.returncode == 1
        assert result.stdout.strip().endswith("LATCHUP FAIL")


def test_diffusion_without_a_substrate_tie_fails(klayout_python, tmp_path):
    result = run(klayout_python, draw(klayout_python, tmp_path / "untied.gds", CASES["no_substrate_tie"]))
    assert result.returncode == 2
    assert "no substrate tie" in result.stderr
    assert result.stdout.strip().endswith("LATCHUP FAIL")


def test_missing_file_fails(klayout_python, tmp_path):
    result = run(klayout_python, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr
    assert result.stdout.strip().endswith("LATCHUP FAIL")


def test_missing_cell_fails(klayout_python, tmp_path):
    path = draw(klayout_python, tmp_path / "near.gds", CASES["substrate_near"])
    result = run(klayout_python, path, cell="ldo_core")
    assert result.returncode == 2
    assert "no cell ldo_core" in result.stderr
    assert result.stdout.strip().endswith("LATCHUP FAIL")
