import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gates_to_spice  # noqa: E402

DESIGN = ROOT / "rtl" / "wavdrop_ctrl.sv"
CHECK = ROOT / "tests" / "ctrl" / "wavdrop_ctrl_check.sv"
GATES = ROOT / "build" / "ctrl" / "wavdrop_ctrl_gates.v"
STDCELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

class CheckError(Exception):
    pass


def run_check(design, workdir, options=()):
    image = Path(workdir) / "wavdrop_ctrl_check.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", *options, "-o", str(image), *map(str, design), str(CHECK)],
        capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0:
        raise CheckError(f"compile failed: {compiled.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    if len(counts) != 1:
        raise CheckError(f"no failure count in the output:\n{result.stdout}{result.stderr}")
    return int(counts[0]), result.returncode, result.stdout


def mutated_copy(tmp_path, old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "wavdrop_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


# controller against its check

def test_controller_passes_check(tmp_path):
    failures, status, output = run_check([DESIGN], tmp_path)
    assert failures == 0, output
    assert status == 0


def test_gate_netlist_passes_check(tmp_path):
    assert GATES.exists(), "run make build first"
    cells = [STDCELL_VERILOG / "sg13g2_udp.v", STDCELL_VERILOG / "sg13g2_stdcell.v"]
    failures, status, output = run_check([*cells, GATES], tmp_path, ["-gno-specify"])
    assert failures == 0, output
    assert status == 0


# broken inputs

def test_missing_source_fails(tmp_path):
    with pytest.raises(CheckError, match="compile failed"):
        run_check([tmp_path / "absent.sv"], tmp_path)


def test_garbled_source_fails(tmp_path):
    text = DESIGN.read_text()
    garbled = tmp_path / "wavdrop_ctrl.sv"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(CheckError, match="compile failed"):
        run_check([garbled], tmp_path)


# the check finds rule breaks

MUTATIONS = {
    "carry to fine 0": ("fine <= FINE_AFTER_CARRY;", "fine <= '0;"),
    "borrow to fine 16": ("fine <= FINE_AFTER_BORROW;", "fine <= FINE_MAX;"),
    "borrow wraps at 0/0": ("else if (coarse != '0) begin\n                coarse <= coarse - 4'd1;\n                fine <= FINE_AFTER_BORROW;",
                            "else begin\n                coarse <= coarse - 4'd1;\n                fine <= FINE_AFTER_BORROW;"),
    "no force clamp": ("? COARSE_MAX : force_code[8:5]", "? force_code[8:5] : force_code[8:5]"),
    "block of 31 cycles": ("BLOCK_CYCLES = 6'd32", "BLOCK_CYCLES = 6'd31"),
    "release not masked in test mode": ("(release_in && !test_mode)", "release_in"),
    "threshold never alternates": ("thr_hi_sel <= cmp_i;", "thr_hi_sel <= 1'b1;"),
    "force reloads without a new edge": ("force_armed <= !force_in;", "force_armed <= 1'b1;"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_check_finds_mutation(tmp_path, name):
    old, new = MUTATIONS[name]
    failures, status, _ = run_check([mutated_copy(tmp_path, old, new)], tmp_path)
    assert failures > 0
    assert status != 0


# gate netlist to SPICE

CELLS = """.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def small_netlist(connections):
    ports = {
        "force_in": {"direction": "input", "bits": [2]},
        "data": {"direction": "input", "bits": [3, 4]},
        "result": {"direction": "output", "bits": [5, 6]},
    }
    cells = {f"cell{k}": {"type": kind, "connections": pins} for k, (kind, pins) in enumerate(connections)}
    netnames = {"inner": {"hide_name": 0, "bits": [7]}, "$auto": {"hide_name": 1, "bits": [8]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames}}}


def write_cells(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    return library


def test_spice_ports_most_significant_bit_first(tmp_path):
    netlist = small_netlist([
        ("sg13g2_nand2_1", {"A": [3], "B": [2], "Y": [7]}),
        ("sg13g2_inv_1", {"A": [7], "Y": [6]}),
        ("sg13g2_inv_1", {"A": [4], "Y": [8]}),
        ("sg13g2_inv_1", {"A": [8], "Y": [5]}),
    ])
    text = gates_to_spice.convert(netlist, "top", write_cells(tmp_path), "top_gates")
    lines = text.splitlines()
    assert lines[0] == ".subckt top_gates vdd vss force data_1 data_0 result_1 result_0"
    assert lines[1] == "x0 inner data_0 force vdd vss sg13g2_nand2_1"
    assert lines[2] == "x1 result_1 inner vdd vss sg13g2_inv_1"
    assert lines[3] == "x2 n8 data_1 vdd vss sg13g2_inv_1"
    assert lines[4] == "x3 result_0 n8 vdd vss sg13g2_inv_1"
    assert lines[-1] == ".ends top_gates"


@pytest.mark.parametrize("kind, pins, message", [
    ("sg13g2_inv_1", {"A": ["1"], "Y": [5]}, "constant"),
    ("sg13g2_inv_1", {"Y": [5]}, "not connected"),
    ("sg13g2_buf_1", {"A": [2], "X": [5]}, "not in"),
])
def test_spice_rejects_bad_cells(tmp_path, kind, pins, message):
    with pytest.raises(gates_to_spice.NetlistError, match=message):
        gates_to_spice.convert(small_netlist([(kind, pins)]), "top", write_cells(tmp_path), "top_gates")


def test_spice_rejects_shared_port_net(tmp_path):
    netlist = small_netlist([])
    netlist["modules"]["top"]["ports"]["result"]["bits"] = [3, 6]
    with pytest.raises(gates_to_spice.NetlistError, match="share one net"):
        gates_to_spice.convert(netlist, "top", write_cells(tmp_path), "top_gates")


def test_spice_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "gates.json"
    garbled.write_text(json.dumps(small_netlist([]))[:40])
    status = gates_to_spice.main([str(garbled), str(write_cells(tmp_path)), str(tmp_path / "out.sp"),
                                  "--top", "top", "--subcircuit", "top_gates"])
    assert status == 1
    assert not (tmp_path / "out.sp").exists()


def test_spice_missing_top_fails(tmp_path):
    with pytest.raises(gates_to_spice.NetlistError, match="not in the netlist"):
        gates_to_spice.convert(small_netlist([]), "other", write_cells(tmp_path), "top_gates")
