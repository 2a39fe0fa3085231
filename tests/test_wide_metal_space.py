import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wide_metal_space.py"
CASES = ROOT / "tests" / "cases"
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}


def draw(path, boxes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for metal, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*LAYERS[metal])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def check(path, top="top", environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True,
                          env=environment)


def counts(done):
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("Metal"):
            rule, rest = line.split(": ", 1)
            found[rule] = int(rest.split()[0])
    assert len(found) == 10, done.stdout
    return found


def only(found, rule, count):
    assert found[rule] == count
    assert sum(found.values()) == count


# known cases: boxes, the rule that must fire and its count
DRAWN_CASES = {
    "wide straps at 0.5 um": ([("Metal3", 0, 0, 13, 94), ("Metal3", 13.5, 0, 26.5, 94)], "Metal3.f", 1),
    "wide straps at the rule": ([("Metal3", 0, 0, 13, 94), ("Metal3", 13.6, 0, 26.6, 94)], "Metal3.f", 0),
    "narrow line beside a wide strap": ([("Metal3", 0, 0, 13, 94), ("Metal3", 13.5, 10, 13.8, 40)], "Metal3.f", 1),
    "wide straps over a short run": ([("Metal3", 0, 0, 13, 20), ("Metal3", 13.5, 11, 26.5, 40)], "Metal3.f", 0),
    "notch within one shape": ([("Metal3", 0, 0, 13, 30), ("Metal3", 0, 30, 30, 31), ("Metal3", 13.4, 0, 30, 30)],
                               "Metal3.f", 1),
    "rule e on half-micron lines": ([("Metal2", 0, 0, 0.5, 2), ("Metal2", 0.72, 0, 1.22, 2)], "Metal2.e", 1),
    # 0.35 um is wide for Metal1's rule e and narrow for Metal2's
    "rule e width of each metal": ([("Metal1", 0, 0, 0.35, 2), ("Metal1", 0.56, 0, 0.91, 2), ("Metal2", 0, 0, 0.35, 2),
                                    ("Metal2", 0.56, 0, 0.91, 2)], "Metal1.e", 1),
    "narrow lines at the minimum space": ([("Metal2", 0, 0, 0.3, 20), ("Metal2", 0.51, 0, 0.81, 20)], "Metal2.e", 0),
}


@pytest.mark.parametrize("case", DRAWN_CASES)
def test_drawn_case(tmp_path, case):
    boxes, rule, count = DRAWN_CASES[case]
    done = check(draw(tmp_path / "case.gds", boxes))
    assert done.returncode == (1 if count else 0), done.stdout
    only(counts(done), rule, count)
    assert f"wide metal space: {count} violations" in done.stdout


def test_place_of_a_violation(tmp_path):
    done = check(draw(tmp_path / "straps.gds", DRAWN_CASES["wide straps at 0.5 um"][0]))
    assert "0.500 um at (13.25, 47.00)" in done.stdout


# the drawn power stage

def test_power_stage_with_the_straps_too_close(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "wavdrop_power.py", tmp_path / "layout")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "varray_strap_close.patch")], cwd=tmp_path, check=True)
    gds = tmp_path / "wavdrop_power.gds"
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, "layout/wavdrop_power.py", str(gds)], cwd=tmp_path, check=True, capture_output=True,
                   env={**os.environ, "TMPDIR": str(tmp_path)})
    done = check(gds, "wavdrop_power")
    assert done.returncode == 1
    only(counts(done), "Metal3.f", 1)
    assert "0.500 um at (181.72," in done.stdout


# inputs that must fail

def test_missing_layout(tmp_path):
    done = check(tmp_path / "none.gds")
    assert done.returncode != 0
    assert "no layout" in done.stderr


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    done = check(path)
    assert done.returncode != 0
    assert "unreadable layout" in done.stderr


def test_missing_top_cell(tmp_path):
    done = check(draw(tmp_path / "other.gds", [("Metal3", 0, 0, 13, 94)], top="other"))
    assert done.returncode != 0
    assert "no cell top" in done.stderr


def test_missing_kit(tmp_path):
    environment = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    done = check(draw(tmp_path / "straps.gds", [("Metal3", 0, 0, 13, 94)]), environment=environment)
    assert done.returncode != 0
    assert "no rule table" in done.stderr


@pytest.mark.parametrize("arguments", [[], ["one.gds"], ["one.gds", "top", "more"]])
def test_wrong_arguments(arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr
