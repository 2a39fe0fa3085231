import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_step.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def write_record(path, rows):
    lines = ["time vout impa code"] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_plot_writes_png(tmp_path):
    rows = [(i * 1e-7, 0.8 - 0.001 * (i % 3), 2e-3, i // 5) for i in range(40)]
    record = write_record(tmp_path / "step_up.txt", rows)
    output = tmp_path / "step.png"
    done = run(record, output)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_refuses_record_without_current(tmp_path):
    record = tmp_path / "step_up.txt"
    record.write_text("time vout code\n" + "\n".join(f"{i * 1e-7} 0.8 0" for i in range(20)) + "\n")
    done = run(record, tmp_path / "step.png")
    assert done.returncode == 1
    assert "no column impa" in done.stderr
    assert not (tmp_path / "step.png").exists()


@pytest.mark.parametrize("text", ["", "time vout impa code\n0 0.8 garbled 0\n"])
def test_plot_refuses_empty_or_garbled_record(tmp_path, text):
    record = tmp_path / "step_up.txt"
    record.write_text(text)
    done = run(record, tmp_path / "step.png")
    assert done.returncode == 1


# datasheet plots

DATASHEET = ROOT / "scripts" / "plot_datasheet.py"


def run_datasheet(*arguments):
    return subprocess.run([sys.executable, str(DATASHEET), "--title", "test", *map(str, arguments)],
                          capture_output=True, text=True)


def test_array_plot_writes_png(tmp_path):
    record = tmp_path / "array_code.txt"
    record.write_text("units current\n" + "".join(f"{k} {k * 0.4e-3}\n" for k in range(17)))
    output = tmp_path / "array.png"
    done = run_datasheet("array", f"tt={record}", "--output", output)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text, message", [
    ("code current\n0 0\n1 1e-3\n", "header"),
    ("units current\n0 0\n1 garbled\n", "two numbers"),
    ("units current\n0 0\n", "fewer than two"),
])
def test_array_plot_refuses_bad_record(tmp_path, text, message):
    record = tmp_path / "array_code.txt"
    record.write_text(text)
    done = run_datasheet("array", f"tt={record}", "--output", tmp_path / "array.png")
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "array.png").exists()


def test_array_plot_needs_labels(tmp_path):
    done = run_datasheet("array", tmp_path / "array_code.txt", "--output", tmp_path / "array.png")
    assert done.returncode == 1
    assert "LABEL=RECORD" in done.stderr


def test_loop_plot_refuses_record_without_frequency(tmp_path):
    record = write_record(tmp_path / "pm_fvf.txt", [(i * 1e-7, 0.8, 2e-3, 0) for i in range(20)])
    done = run_datasheet("loop", record, record, "--output", tmp_path / "loop.png")
    assert done.returncode == 1
    assert "no frequency column" in done.stderr


def test_psr_plot_writes_png(tmp_path):
    record = tmp_path / "psr.txt"
    record.write_text("frequency rejection\n" + "".join(f"{1e4 * 10 ** (k / 10):.6g} {40 - k:.3g}\n"
                                                        for k in range(31)))
    output = tmp_path / "psr.png"
    done = run_datasheet("psr", f"tt={record}", f"slow_cold={record}", "--output", output)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_psr_plot_refuses_record_without_rejection(tmp_path):
    record = tmp_path / "psr.txt"
    record.write_text("frequency gain_db\n" + "".join(f"{1e4 * (k + 1)} {k}\n" for k in range(20)))
    done = run_datasheet("psr", f"tt={record}", "--output", tmp_path / "psr.png")
    assert done.returncode == 1
    assert "no column rejection" in done.stderr
    assert not (tmp_path / "psr.png").exists()


def test_psr_plot_needs_labels(tmp_path):
    done = run_datasheet("psr", tmp_path / "psr.txt", "--output", tmp_path / "psr.png")
    assert done.returncode == 1
    assert "LABEL=RECORD" in done.stderr
