import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import limit_cycles  # noqa: E402
import model_check  # noqa: E402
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


# model check

def dip(edge, depth, recovery, length, sign=-1.0):
    """VOUT at 0.8 V with a dip (sign -1) or a rise (sign +1) of depth at edge that decays with recovery."""
    t = np.arange(0.0, length + 0.5e-9, 1e-9)
    after = np.clip(t - edge, 0.0, None)
    shape = np.where(t >= edge, np.exp(-after / recovery) * np.minimum(after / 5e-9, 1.0), 0.0)
    return {"time": t, "vout": 0.8 + sign * depth * shape}


def test_undershoot_and_settling_from_a_known_dip():
    record = dip(model_check.STEP_EDGE, 0.060, 0.1e-6, model_check.STEP_END)
    figures = model_check.up_figures(record)
    assert figures["undershoot_mv"] == pytest.approx(60 * np.exp(-0.05), rel=0.01)
    # 60 mV decaying to the 8 mV band takes ln(60 / 8) time constants
    assert figures["up_settle_us"] == pytest.approx(0.1 * np.log(60 / 8), abs=0.01)


def test_overshoot_reads_a_rise_and_not_a_dip():
    rise = model_check.down_figures(dip(model_check.DOWN_EDGE, 0.030, 0.2e-6, model_check.DOWN_END, sign=1.0))
    fall = model_check.down_figures(dip(model_check.DOWN_EDGE, 0.030, 0.2e-6, model_check.DOWN_END))
    assert rise["overshoot_mv"] == pytest.approx(30 * np.exp(-0.025), rel=0.01)
    assert fall["overshoot_mv"] < 0.5


def test_unsettled_record_prints_as_not_settled():
    record = dip(model_check.STEP_EDGE, 0.060, 0.1e-6, model_check.STEP_END)
    # VOUT still drifting at 0.3 V over the window ends 15 mV from its last tenth's mean
    drift = np.clip(record["time"] - model_check.STEP_EDGE, 0.0, None) / (model_check.STEP_END - model_check.STEP_EDGE)
    record["vout"] -= 0.3 * drift
    figures = model_check.up_figures(record)
    assert figures["up_settle_us"] is None
    assert model_check.cell("up_settle_us", figures["up_settle_us"]) == "not settled"


def test_table_keeps_transistor_and_model_apart():
    transistor = {"undershoot_mv": 59.3, "up_settle_us": 0.35, "overshoot_mv": 78.9, "down_settle_us": 0.19}
    model = {"undershoot_mv": 86.5, "up_settle_us": None, "overshoot_mv": 70.0, "down_settle_us": 0.25}
    rows = model_check.table([("tt", transistor, model)], "runs").split("* - tt")[1].split()
    assert [cell for cell in rows if cell != "-"] == ["59.3", "86.5", "0.35", "not", "settled", "78.9", "70.0",
                                                      "0.19", "0.25"]


def test_short_check_record_fails():
    record = dip(model_check.DOWN_EDGE, 0.030, 0.2e-6, model_check.DOWN_END - 0.5e-6, sign=1.0)
    with pytest.raises(MeasureError, match="record ends at"):
        model_check.down_figures(record)


def test_model_check_fails_without_parameters(image, tmp_path, capsys):
    up = tmp_path / "up.txt"
    up.write_text("time vout\n" + "".join(f"{k * 1e-7:.9g} 0.8\n" for k in range(50)))
    corner = f"tt:1.2:{tmp_path / 'missing.txt'}:{up}:{up}"
    assert model_check.main([corner, "--out", str(tmp_path / "out"), "--table", str(tmp_path / "t.rst"),
                             "--runs", "runs"]) == 1
    assert "no such parameter file" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["tt:1.2:parameters.txt:up.txt", "tt:volts:parameters.txt:up.txt:down.txt"])
def test_garbled_check_corner_fails(text):
    with pytest.raises(Exception, match="NAME:VIN:PARAMETERS:STEP_UP:STEP_DOWN"):
        model_check.parse_corner(text)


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
