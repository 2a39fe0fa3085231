import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "wavdrop_ctrl.sv"
CHECK = ROOT / "tests" / "ctrl" / "wavdrop_ctrl_check.sv"
GATES = ROOT / "build" / "ctrl" / "flow" / "results" / "ihp-sg13g2" / "wavdrop_ctrl" / "base" / "6_final.v"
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
    "release not masked in test mode": ("wire release_set = release_in && !test_mode;", "wire release_set = release_in;"),
    "shed on a single edge": ("assign shed_now = release_seen && release_seen_last", "assign shed_now = release_seen"),
    "release seen only while high": ("release_set || release_new;", "release_set;"),
    "release seen until the next edge": ("release_set || release_new;", "release_set || release_new || release_seen_last;"),
    "shed clears the code": ("coarse <= coarse - 4'd1;\n            else if (fine < FINE_CLEARED)",
                             "coarse <= '0;\n            if (1'b1)"),
    "shed takes coarse and fine together": ("coarse <= coarse - 4'd1;\n            else if (fine < FINE_CLEARED)",
                                            "coarse <= coarse - 4'd1;\n            if (fine < FINE_CLEARED)"),
    "shed clears the fine count": ("fine <= fine >> 1;", "fine <= '0;"),
    "shed keeps the last fine units": ("else if (fine < FINE_CLEARED)", "else if (1'b0)"),
    "shed clears fine counts up to 4": ("FINE_CLEARED = 5'd4", "FINE_CLEARED = 5'd5"),
    "no block after a shed": ("else if (shed_now)\n            block_count <= BLOCK_CYCLES;",
                              "else if (1'b0)\n            block_count <= BLOCK_CYCLES;"),
    "block after any release": ("else if (shed_now)\n            block_count <= BLOCK_CYCLES;",
                                "else if (release_seen)\n            block_count <= BLOCK_CYCLES;"),
    "FREEZE holds against a shed": ("end else if (shed_now) begin", "end else if (shed_now && !freeze) begin"),
    "force reloads after a shed": ("else if (clear_now || shed_now)", "else if (clear_now)"),
    "threshold never alternates": ("thr_hi_sel <= cmp_i;", "thr_hi_sel <= 1'b1;"),
    "force reloads without a new edge": ("force_armed <= !force_in;", "force_armed <= 1'b1;"),
    "droop through one flop": ("droop_sync <= droop_meta;", "droop_sync <= droop_on;"),
    "droop never adopted": ("coarse <= held_count;", "coarse <= coarse;"),
    "CMP_LO adds in the adopting cycle": ("coarse <= held_count;", "coarse <= held_count + 4'(cmp_lo && add_allowed);"),
    "adoption stops at a gap": ("if (held_units[k])\n                held_count", "if (held_count == 4'(k) && held_units[k])\n                held_count"),
    "release count of one bit": ("release_rises <= {release_rises[0], !release_rises[1]};",
                                 "release_rises <= {release_rises[1], !release_rises[0]};"),
    "droop units taken at every release": ("else if (release_rises == release_rises_seen)\n            droop_at_release",
                                           "else if (1'b1)\n            droop_at_release"),
    "droop units at a release dropped": ("assign kept_units = release_new ? droop_at_release : '0;", "assign kept_units = '0;"),
    "droop units at a release kept after the edge": ("assign kept_units = release_new ? droop_at_release : '0;",
                                                     "assign kept_units = droop_at_release;"),
    "droop units at a release off until the edge": ("coarse_on[k] = coarse > k || kept_units[k];", "coarse_on[k] = coarse > k;"),
    "shed drops the droop units at a release": ("if (adopt_now && !freeze)\n                coarse <= held_count - 4'd1;",
                                                "if (1'b0)\n                coarse <= held_count - 4'd1;"),
    "adoption under FREEZE": ("end else if (freeze) begin", "end else if (freeze && !adopt_now) begin"),
    "adoption under FORCE": ("&& !force_in && !test_mode", "&& !test_mode"),
    "adoption in test mode": ("&& !force_in && !test_mode", "&& !force_in"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_check_finds_mutation(tmp_path, name):
    old, new = MUTATIONS[name]
    failures, status, _ = run_check([mutated_copy(tmp_path, old, new)], tmp_path)
    assert failures > 0
    assert status != 0

