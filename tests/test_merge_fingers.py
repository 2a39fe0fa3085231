import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases"

SUFFIXES = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")


def run(netlist, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output)], capture_output=True, text=True)


def merged(tmp_path, case):
    output = tmp_path / "merged.spice"
    done = run(CASES / case, output)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "" and done.stderr == ""
    return output.read_text().splitlines()


def value(text):
    scale = SUFFIXES.get(text[-1], 1)
    return float(text[:-1] if text[-1] in SUFFIXES else text) * scale


def transistors(lines):
    devices = {}
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[5] in MODELS:
            parameters = dict(field.split("=") for field in fields[6:])
            devices[fields[0]] = {
                "nets": fields[1:5], "model": fields[5], "text": parameters,
                **{name: value(text) for name, text in parameters.items()}}
    return devices


def is_transistor(line):
    return line.startswith("X") and any(model in line for model in MODELS)


# real extraction

def test_proto_fingers_in_opposite_orientations_merge(tmp_path):
    devices = transistors(merged(tmp_path, "fingers_proto.spice"))
    assert list(devices) == ["X1"]
    device = devices["X1"]
    assert device["nets"] == ["vout", "g", "vin", "vin"]
    assert device["w"] == pytest.approx(3.5e-6)
    assert device["l"] == pytest.approx(0.13e-6)
    assert device["ng"] == 2
    assert device["ad"] == pytest.approx(0.665e-12)
    assert device["as"] == pytest.approx(1.19e-12)
    assert device["pd"] == pytest.approx(4.26e-6)
    assert device["ps"] == pytest.approx(8.36e-6)
    assert device["text"]["pre_layout"] == "0"


def test_proto_passes_other_lines_unchanged_and_in_order(tmp_path):
    source = (CASES / "fingers_proto.spice").read_text().splitlines()
    lines = merged(tmp_path, "fingers_proto.spice")
    assert [line for line in lines if not is_transistor(line)] == [line for line in source if not is_transistor(line)]
    assert lines.index(next(line for line in lines if line.startswith("X1 "))) == 3
    names = [line.split()[0] for line in lines if line[:1] in "XCR"]
    assert len(names) == len(set(names))


# fingers that stay apart

def test_fingers_with_other_gate_length_body_nets_or_model_stay_apart(tmp_path):
    source = (CASES / "fingers_apart.spice").read_text().splitlines()
    lines = merged(tmp_path, "fingers_apart.spice")
    first = next(index for index, line in enumerate(source) if line.startswith("X0 "))
    assert lines[:first] + lines[first + 1:] == [
        line for index, line in enumerate(source) if index != first and not line.startswith("X7 ")]

    devices = transistors(lines[:lines.index(".ends apart")])
    assert list(devices) == ["X0", "X1", "X2", "X3", "X4", "X5"]
    device = devices["X0"]
    assert device["nets"] == ["d", "g", "s", "nw"]
    assert device["w"] == pytest.approx(5e-6)
    assert device["ng"] == 2
    assert device["ad"] == pytest.approx(1.4e-12)
    assert device["as"] == pytest.approx(1.0e-12)
    assert device["pd"] == pytest.approx(8e-6)
    assert device["ps"] == pytest.approx(6e-6)


def test_fingers_in_another_subcircuit_stay_apart(tmp_path):
    lines = merged(tmp_path, "fingers_apart.spice")
    other = lines[lines.index(".subckt other d s g nw"):]
    assert transistors(other)["X0"]["text"] == {
        "ad": "0.5p", "pd": "3u", "as": "0.7p", "ps": "4u", "w": "2u", "l": "0.13u", "pre_layout": "0"}


# fingers already counted

def test_lines_with_several_fingers_add_them_all(tmp_path):
    lines = merged(tmp_path, "fingers_ng.spice")
    assert lines[3:] == ["Cw0 a vdd 3e-16", ".ends multi"]
    devices = transistors(lines)
    assert list(devices) == ["X0"]
    device = devices["X0"]
    assert device["nets"] == ["a", "g", "b", "vdd"]
    assert device["ng"] == 6
    assert device["w"] == pytest.approx(12e-6)
    assert device["ad"] == pytest.approx(2.5e-12)
    assert device["as"] == pytest.approx(2.9e-12)
    assert device["pd"] == pytest.approx(13.5e-6)
    assert device["ps"] == pytest.approx(15.5e-6)


# inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("fingers_missing_node.spice", "line 5: expected name, drain, gate, source, body, model"),
    ("fingers_bad_value.spice", "line 5: cannot read parameter 'ps=2.1.3u'"),
    ("fingers_missing_as.spice", "line 5: missing as"),
    ("fingers_disagree.spice", "line 5: parameters other than sizes differ from X1"),
    ("fingers_empty.spice", "empty netlist"),
])
def test_unreadable_netlist_fails(tmp_path, case, message):
    output = tmp_path / "merged.spice"
    done = run(CASES / case, output)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert done.returncode == 1
    assert "absent.spice" in done.stderr
