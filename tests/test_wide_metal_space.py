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


# two wide lines side by side

def test_two_wide_straps_half_a_micron_apart(tmp_path):
    done = check(draw(tmp_path / "straps.gds", [("Metal3", 0, 0, 13, 94), ("Metal3", 13.5, 0, 26.5, 94)]))
    assert done.returncode == 1
    only(counts(done), "Metal3.f", 1)
    assert "0.500 um at (13.25, 47.00)" in done.stdout
    assert "wide metal space: 1 violations" in done.stdout


def test_two_wide_straps_at_the_rule(tmp_path):
    done = check(draw(tmp_path / "straps.gds", [("Metal3", 0, 0, 13, 94), ("Metal3", 13.6, 0, 26.6, 94)]))
    assert done.returncode == 0, done.stdout
    only(counts(done), "Metal3.f", 0)


def test_narrow_line_beside_a_wide_strap(tmp_path):
    done = check(draw(tmp_path / "line.gds", [("Metal3", 0, 0, 13, 94), ("Metal3", 13.5, 10, 13.8, 40)]))
    assert done.returncode == 1
    only(counts(done), "Metal3.f", 1)


def test_wide_straps_with_a_short_run(tmp_path):
    done = check(draw(tmp_path / "short.gds", [("Metal3", 0, 0, 13, 20), ("Metal3", 13.5, 11, 26.5, 40)]))
    assert done.returncode == 0, done.stdout
    only(counts(done), "Metal3.f", 0)


def test_wide_strap_notch_within_one_shape(tmp_path):
    boxes = [("Metal3", 0, 0, 13, 30), ("Metal3", 0, 30, 30, 31), ("Metal3", 13.4, 0, 30, 30)]
    done = check(draw(tmp_path / "notch.gds", boxes))
    assert done.returncode == 1
    only(counts(done), "Metal3.f", 1)


# the narrower rule e, whose width differs between Metal1 and the upper metals

def test_rule_e_on_two_half_micron_lines(tmp_path):
    done = check(draw(tmp_path / "e.gds", [("Metal2", 0, 0, 0.5, 2), ("Metal2", 0.72, 0, 1.22, 2)]))
    assert done.returncode == 1
    only(counts(done), "Metal2.e", 1)


def test_rule_e_width_of_metal1_and_metal2(tmp_path):
    boxes = [("Metal1", 0, 0, 0.35, 2), ("Metal1", 0.56, 0, 0.91, 2), ("Metal2", 0, 0, 0.35, 2), ("Metal2", 0.56, 0, 0.91, 2)]
    done = check(draw(tmp_path / "widths.gds", boxes))
    assert done.returncode == 1
    only(counts(done), "Metal1.e", 1)


def test_narrow_lines_at_the_minimum_space(tmp_path):
    done = check(draw(tmp_path / "narrow.gds", [("Metal2", 0, 0, 0.3, 20), ("Metal2", 0.51, 0, 0.81, 20)]))
    assert done.returncode == 0, done.stdout
    only(counts(done), "Metal2.e", 0)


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
