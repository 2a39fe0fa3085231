import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import limit_cycles  # noqa: E402
from measure.model import compile_model, run_model, write_load, write_parameters  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_tt.txt"


def typical():
    values = {}
    for line in TYPICAL.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def simulate(image, folder, values, load, stop, vin=1.2):
    write_parameters(values, folder / "parameters.txt")
    write_load(load, folder / "load.txt")
    return run_model(image, folder / "parameters.txt", folder / "load.txt", vin, stop, folder / "record.txt",
                     interval=1e-9)


def at(record, time, name):
    return record[name][np.searchsorted(record["time"], time)]


# regulation

def test_light_load_settles_at_its_block_run_level(image, tmp_path):
    values = typical()
    record = simulate(image, tmp_path, values, [(0.0, 0.5e-3)], 3e-6)
    assert at(record, 2.9e-6, "vout") == pytest.approx(values["vout_light"], abs=0.5e-3)
    assert at(record, 2.9e-6, "impa") == pytest.approx(values["pass_light"], rel=0.01)
    assert record["code"].max() == 0


def test_heavy_load_moves_to_the_array(image, tmp_path):
    values = typical()
    record = simulate(image, tmp_path, values, [(0.0, 20e-3)], 12e-6)
    sensed_high = values["threshold_high"] / values["sense_ratio"]
    sensed_low = values["threshold_low"] / values["sense_ratio"]
    assert sensed_low < at(record, 11.9e-6, "impa") < sensed_high
    assert at(record, 11.9e-6, "vout") == pytest.approx(values["vout_light"], abs=5e-3)
    assert at(record, 11.9e-6, "code") > 10


# output node

def slow_loops():
    values = typical()
    for name in ("fvf_crossover_light", "fvf_crossover_heavy", "ea_crossover"):
        values[name] *= 1e-6
    return values


def test_unanswered_step_discharges_the_capacitor(image, tmp_path):
    # With the FVF and EA loops a million times slower and the droop path's trip
    # at ground, MPA holds its current and 1 mA more load takes 100 mV from 1 nF
    # in 100 ns.
    values = slow_loops()
    values["droop_trip"] = 0.0
    record = simulate(image, tmp_path, values, [(0.0, 0.5e-3), (1e-6, 0.5e-3), (1.001e-6, 1.5e-3)], 1.2e-6)
    drop = at(record, 1.0e-6, "vout") - at(record, 1.1005e-6, "vout")
    assert drop == pytest.approx(0.1, rel=0.05)


@pytest.mark.parametrize("delay", [3e-9, 6e-9])
def test_droop_path_answers_after_its_delay(image, tmp_path, delay):
    # VOUT falls at 1 mV/ns through the trip, so it goes one mV below the trip
    # for each ns of the path's delay before the first coarse unit lifts it.
    values = slow_loops()
    values["droop_delay"] = delay
    record = simulate(image, tmp_path, values, [(0.0, 0.5e-3), (1e-6, 0.5e-3), (1.001e-6, 1.5e-3)], 1.2e-6)
    window = (record["time"] > 1e-6) & (record["time"] < 1.2e-6)
    lowest = record["vout"][window].min()
    assert values["droop_trip"] - lowest == pytest.approx(delay / 1e-6, abs=0.8e-3)
    assert record["vout"][window][-1] > values["droop_trip"]


# broken inputs

def test_missing_parameter_fails(image, tmp_path):
    values = typical()
    del values["cmp_delay"]
    with pytest.raises(MeasureError, match="cmp_delay"):
        simulate(image, tmp_path, values, [(0.0, 0.5e-3)], 1e-7)


def test_garbled_parameter_file_fails(image, tmp_path):
    (tmp_path / "parameters.txt").write_text("fvf_crossover_light\n")
    write_load([(0.0, 0.5e-3)], tmp_path / "load.txt")
    with pytest.raises(MeasureError, match="cannot read"):
        run_model(image, tmp_path / "parameters.txt", tmp_path / "load.txt", 1.2, 1e-7, tmp_path / "record.txt")


def test_load_that_goes_back_in_time_fails(image, tmp_path):
    with pytest.raises(MeasureError, match="does not increase"):
        simulate(image, tmp_path, typical(), [(0.0, 0.5e-3), (2e-6, 1e-3), (1e-6, 2e-3)], 1e-7)


# limit-cycle count

def record_with_changes(times, length=1e-3):
    t = np.arange(0.0, length + 1e-9, 10e-9)
    code = np.zeros_like(t)
    for time in times:
        code[t >= time] += 1
    return {"time": t, "code": code, "impa": np.full_like(t, 2e-3), "vout": np.full_like(t, 0.8)}


def test_changes_counted_after_settling_only():
    figures = limit_cycles.analyse(record_with_changes([50e-6, 60e-6, 400e-6, 700e-6]), 1e-3)
    assert figures["changes"] == 2
    assert (figures["code_low"], figures["code_high"]) == (2, 4)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="ends at"):
        limit_cycles.analyse(record_with_changes([], length=0.5e-3), 1e-3)


@pytest.mark.parametrize("text", ["tt:1.2", "tt:volts:parameters.txt"])
def test_garbled_corner_fails(text):
    with pytest.raises(Exception, match="NAME:VIN:PARAMETERS"):
        limit_cycles.parse_corner(text)


# model bench

def test_model_bench_needs_its_run_folder(monkeypatch, capsys):
    from measure import model_bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_model_bench_fails_without_block_decks_environment(monkeypatch, tmp_path, capsys):
    from measure import model_bench
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# block runs and the controller bench

def blocks_stub(monkeypatch, tmp_path, script):
    from measure import model_blocks
    values = {name: float(index + 1) for index, name in enumerate(model_blocks.NAMES)}
    monkeypatch.setattr(model_blocks, "measure_blocks", lambda blocks=None: values)
    bench = tmp_path / "bench.sh"
    bench.write_text(script)
    monkeypatch.setattr(model_blocks, "CONTROLLER_BENCH", bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return model_blocks


def test_block_runs_need_their_run_folder(monkeypatch, capsys):
    from measure import model_blocks
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_blocks.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_controller_bench_reads_the_block_parameters(monkeypatch, tmp_path, capfd):
    model_blocks = blocks_stub(monkeypatch, tmp_path, 'grep "^droop_interval " "$1"\necho "failures = 0"\n')
    assert model_blocks.main(["--controller-bench"]) == 0
    output = capfd.readouterr().out
    index = model_blocks.NAMES.index("droop_interval") + 1
    assert f"droop_interval {index}" in output
    assert "failures = 0" in output


def test_controller_bench_failure_fails_the_block_runs(monkeypatch, tmp_path, capfd):
    model_blocks = blocks_stub(monkeypatch, tmp_path, "exit 3\n")
    assert model_blocks.main(["--controller-bench"]) == 1
    assert "exited with 3" in capfd.readouterr().err


def test_block_runs_alone_skip_the_controller_bench(monkeypatch, tmp_path, capfd):
    model_blocks = blocks_stub(monkeypatch, tmp_path, "exit 3\n")
    assert model_blocks.main([]) == 0
    assert (tmp_path / "blocks.txt").is_file()
