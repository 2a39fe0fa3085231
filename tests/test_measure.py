import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import step  # noqa: E402
from measure.waveform import (  # noqa: E402
    MeasureError,
    NotSettled,
    code_changes,
    crossing_time,
    last_change_time,
    read_wrdata,
    release_to_off_delay,
    settle_time,
    window_max,
    window_mean,
    window_min,
    window_peak_to_peak,
)

CASES = ROOT / "tests" / "cases"
STEP = ROOT / "measure" / "step.py"

US = 1e-6
NS = 1e-9
EDGE = 3 * US
END = 8 * US


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def grid(*parts):
    times = np.concatenate([np.atleast_1d(np.asarray(part, dtype=float)) for part in parts])
    return np.unique(np.round(times, 15))


def corners(*point_lists):
    return [time for points in point_lists for time, _ in points]


def write_record(path, record, order=None):
    names = order or list(record)
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    for row in zip(*(record[name] for name in names)):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def run_step(*arguments):
    return subprocess.run(
        [sys.executable, str(STEP), *map(str, arguments)], capture_output=True, text=True, timeout=30)


def run_main(capsys, *arguments):
    status = step.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# synthetic step up

TAU_UP = 0.2 * US
DIP = 0.1
DIP_TIME = 20 * NS


def ripple_points(amplitudes, period=100 * NS):
    points = []
    for start, stop, amplitude in amplitudes:
        for begin in np.arange(start, stop - 1e-15, period):
            points += [(begin, -amplitude), (begin + 1 * NS, amplitude),
                       (begin + period / 2, amplitude), (begin + period / 2 + 1 * NS, -amplitude)]
    return [(0.0, 0.0), (amplitudes[0][0] - 10 * NS, 0.0)] + points + [(END, points[-1][1])]


def step_up_record(hold_before=4e-3, hold_after=-2e-3, last_change=7.2 * US):
    ripple = ripple_points([(7.0 * US, 7.4 * US, 6e-3), (7.4 * US, END, 3e-3)])
    impa = [(0.0, 0.5e-3), (EDGE, 0.5e-3), (EDGE + 50 * NS, 12e-3), (EDGE + 1 * US, 2.6e-3),
            (7.5 * US, 2.5e-3), (7.6 * US, 2.5e-3), (7.601 * US, 2.0e-3), (END, 2.0e-3)]
    code = [(0.0, 0), (1.0 * US, 0), (1.001 * US, 1),
            (1.5 * US, 1), (1.5005 * US, 3), (1.501 * US, 2),
            (2.0 * US, 2), (2.001 * US, 0),
            (3.1 * US, 0), (3.101 * US, 10),
            (3.2 * US, 10), (3.201 * US, 11), (5.0 * US, 11), (5.001 * US, 14),
            (last_change, 14), (last_change + 1 * NS, 15), (END, 15)]

    t = grid(np.linspace(0, END, 401), np.linspace(EDGE, EDGE + 2 * US, 2001),
             np.linspace(3.1 * US, 3.101 * US, 11), np.linspace(7.5 * US, 7.6 * US, 2001),
             corners(ripple, impa, code), EDGE + DIP_TIME)

    before, after = 0.8 + hold_before, 0.8 + hold_after
    bottom = before - DIP
    vout = np.where(t < EDGE, before,
                    np.where(t < EDGE + DIP_TIME, before - DIP * (t - EDGE) / DIP_TIME,
                             after - (after - bottom) * np.exp(-(t - EDGE - DIP_TIME) / TAU_UP)))
    vout = vout + pwl(t, ripple)
    return {"time": t, "vout": vout, "impa": pwl(t, impa), "code": pwl(t, code), "release": np.zeros_like(t)}


def settle_up_expected(hold_before, hold_after):
    return DIP_TIME + TAU_UP * math.log((DIP + hold_after - hold_before) / 8e-3)


# synthetic step down

TAU_DOWN = 0.15 * US
PEAK = 0.12
PEAK_TIME = 15 * NS


def step_down_record(hold_before=-3e-3, hold_after=1e-3, vin=1.08):
    release = [(0.0, 0.0), (EDGE + 5 * NS, 0.0), (EDGE + 6 * NS, vin), (EDGE + 200 * NS, vin),
               (EDGE + 201 * NS, 0.0), (END, 0.0)]
    iarray = [(0.0, 18.5e-3), (EDGE + 8 * NS, 18.5e-3), (EDGE + 18 * NS, 0.0), (END, 0.0)]
    t = grid(np.linspace(0, END, 301), np.linspace(EDGE, EDGE + 2 * US, 4001),
             corners(release, iarray), EDGE + PEAK_TIME)

    before, after = 0.8 + hold_before, 0.8 + hold_after
    top = before + PEAK
    vout = np.where(t < EDGE, before,
                    np.where(t < EDGE + PEAK_TIME, before + PEAK * (t - EDGE) / PEAK_TIME,
                             after + (top - after) * np.exp(-(t - EDGE - PEAK_TIME) / TAU_DOWN)))
    return {"time": t, "vout": vout, "release": pwl(t, release), "iarray": pwl(t, iarray)}


# synthetic start-up

START = 0.5 * US
DELAY = 0.5 * US
TAU_START = 0.4 * US


def startup_record(final=0.795):
    t = grid(np.linspace(0, END, 2001), np.linspace(START, START + 3 * US, 3001))
    elapsed = np.maximum(t - START - DELAY, 0)
    return {"time": t, "vout": final * (1 - np.exp(-elapsed / TAU_START))}


# reader

def test_reads_ngspice_record():
    record = read_wrdata(CASES / "rc_step.txt", ("vout",))
    t, vout = record["time"], record["vout"]
    assert set(record) == {"time", "vout"}
    assert len(t) == 214
    assert window_mean(t, vout, 0.1 * US, 0.39 * US) == pytest.approx(0.5e-3 * 40, rel=1e-6)
    assert window_mean(t, vout, 0.9 * US, 1.0 * US) == pytest.approx(20e-3 * 40, rel=1e-5)

    # ramp of 10 ns into tau 40 ns leaves 4 (1 - exp(-1/4)) of the 0.78 V step at its end
    remaining = 0.78 * 4 * (1 - math.exp(-0.25))
    expected = 10 * NS + 40 * NS * math.log(remaining / 8e-3)
    assert settle_time(t, vout, 0.4 * US, 8e-3, 1.0 * US, final=0.8) == pytest.approx(expected, rel=2e-3)


def test_finds_columns_by_name(tmp_path):
    record = step_up_record()
    path = write_record(tmp_path / "up.txt", record, order=["code", "release", "vout", "time", "impa"])
    loaded = read_wrdata(path, ("vout", "impa", "code"))
    for name in record:
        assert np.allclose(loaded[name], record[name], rtol=1e-11, atol=0)


def valid_lines(rows=12):
    return [" time vout"] + [f" {index * 1e-9:.6e} {0.8 + index * 1e-4:.6e}" for index in range(rows)]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + lines[1:10], "9 rows"),
    (lambda lines: [" vout volt"] + lines[1:], "no time column"),
    (lambda lines: [" time vout vout"] + [line + " 1" for line in lines[1:]], "appears twice"),
    (lambda lines: lines[:5] + [" 4.0e-09 0.8x"] + lines[6:], "'0.8x' is not a number"),
    (lambda lines: lines[:5] + [" 4.0e-09 abc"] + lines[6:], "'abc' is not a number"),
    (lambda lines: lines[:5] + [" 4.0e-09"] + lines[6:], "1 fields for 2 columns"),
    (lambda lines: lines[:5] + [" 4.0e-09 nan"] + lines[6:], "not finite"),
    (lambda lines: lines[:5] + [" 3.0e-09 0.8"] + lines[6:], ":6: time does not increase"),
    (lambda lines: lines[:7] + [" 1.0e-09 0.8"] + lines[8:], ":8: time does not increase"),
    (lambda lines: [], "empty file"),
])
def test_rejects_garbled_record(tmp_path, change, message):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(change(valid_lines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ("vout",))


def test_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "short.txt"
    path.write_text("\n".join(valid_lines()) + "\n")
    assert len(read_wrdata(path, ("vout",))["time"]) == 12
    with pytest.raises(MeasureError, match="no column impa"):
        read_wrdata(path, ("vout", "impa"))


# window statistics

def test_mean_weights_by_time():
    t = np.concatenate((np.linspace(0, 0.1, 101), [1.0]))
    assert np.mean(t) < 0.1
    assert window_mean(t, t, 0, 1) == pytest.approx(0.5, rel=1e-12)
    assert window_mean(t, t, 0.2, 0.6) == pytest.approx(0.4, rel=1e-12)
    assert window_mean(t, 2 - t, 0.05, 0.1) == pytest.approx(1.925, rel=1e-12)


def test_min_max_interpolate_window_ends():
    t = np.linspace(0, 1, 11)
    assert window_min(t, t, 0.25, 0.65) == pytest.approx(0.25)
    assert window_max(t, t, 0.25, 0.65) == pytest.approx(0.65)
    assert window_min(t, -t, 0.25, 0.65) == pytest.approx(-0.65)
    assert window_max(t, -t, 0.25, 0.65) == pytest.approx(-0.25)


def test_peak_to_peak_of_square():
    points = ripple_points([(1 * US, 2 * US, 3e-3)])
    t = grid(np.linspace(0, END, 81), corners(points))
    y = 0.8 + pwl(t, points)
    assert window_peak_to_peak(t, y, 1.2 * US, 1.8 * US) == pytest.approx(6e-3, rel=1e-9)
    assert window_peak_to_peak(t, y, 0.1 * US, 0.9 * US) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("window", [(-1e-6, 0.5), (0.5, 1.0 + 1e-6), (0.6, 0.4), (0.5, 0.5)])
def test_rejects_window_outside_record(window):
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="window"):
        window_mean(t, t, *window)


def test_accepts_end_a_rounding_past_last_row():
    t = np.linspace(0, 1, 11)
    assert window_mean(t, t, 0.5, 1.0 + 1e-12) == pytest.approx(0.75)


# settling

def exponential(sign, amplitude=0.1, tau=0.1 * US, edge=1 * US):
    t = grid(np.linspace(0, 4 * US, 4001), edge)
    v = 0.8 + sign * amplitude * np.exp(-np.maximum(t - edge, 0) / tau)
    return t, v


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("final", [None, 0.8])
def test_settle_time_of_exponential(sign, final):
    t, v = exponential(sign)
    expected = 0.1 * US * math.log(0.1 / 8e-3)
    assert settle_time(t, v, 1 * US, 8e-3, 4 * US, final=final) == pytest.approx(expected, rel=1e-4)
    assert settle_time(t, v, 1 * US, 4e-3, 4 * US, final=final) == pytest.approx(
        0.1 * US * math.log(0.1 / 4e-3), rel=1e-4)


def test_settle_time_counts_last_excursion():
    points = [(0, 0.8), (1 * US, 0.8), (1.1 * US, 0.85), (1.2 * US, 0.8), (1.5 * US, 0.8),
              (1.6 * US, 0.75), (1.7 * US, 0.8), (3 * US, 0.8)]
    t = grid(np.linspace(0, 3 * US, 31), corners(points))
    v = pwl(t, points)
    # back inside -8 mV at 0.042 of the 50 mV return ramp from the trough
    assert settle_time(t, v, 1 * US, 8e-3, 3 * US) == pytest.approx(0.6 * US + 0.1 * US * 42 / 50, rel=1e-9)


def test_settle_time_zero_when_never_out():
    t, v = exponential(1, amplitude=5e-3)
    assert settle_time(t, v, 1 * US, 8e-3, 4 * US) == 0.0


def test_settle_time_raises_when_still_moving():
    t = np.linspace(0, 4 * US, 401)
    v = 0.8 + 0.05 * t / (4 * US)
    with pytest.raises(NotSettled, match="still"):
        settle_time(t, v, 1 * US, 1e-3, 4 * US)
    with pytest.raises(MeasureError, match="band"):
        settle_time(t, v, 1 * US, 0, 4 * US)


# code changes

def test_code_changes_and_last_change():
    record = step_up_record()
    t, code = record["time"], record["code"]
    idle = code_changes(t, code, 0, EDGE)
    assert idle == pytest.approx([1.0005 * US, 1.500125 * US, 2.00025 * US], abs=1e-13)
    assert last_change_time(t, code, EDGE, END) == pytest.approx(7.2005 * US, abs=1e-13)
    assert code_changes(t, code, EDGE, 3.15 * US) == pytest.approx([3.10005 * US], abs=1e-13)
    assert last_change_time(t, code, 5.5 * US, 7.0 * US) is None


def test_code_change_falling_and_step():
    t = np.linspace(0, 1 * US, 1001)
    code = pwl(t, [(0, 20), (0.3 * US, 20), (0.302 * US, 18), (0.6 * US, 18), (0.601 * US, 17.8), (1 * US, 17.8)])
    assert code_changes(t, code, 0, 1 * US) == pytest.approx([0.3005 * US], abs=1e-13)
    assert code_changes(t, code, 0, 1 * US, step=0.1) == pytest.approx([0.3001 * US, 0.6005 * US], abs=1e-13)


# crossings

def triangle():
    t = np.linspace(0, 4, 401)
    return t, np.abs(((t + 1) % 2) - 1)


@pytest.mark.parametrize("direction, t0, expected", [
    ("rising", 0, 0.5), ("falling", 0, 1.5), ("rising", 0.6, 2.5), ("falling", 1.6, 3.5),
])
def test_crossing_time(direction, t0, expected):
    t, y = triangle()
    assert crossing_time(t, y, 0.5, direction, t0) == pytest.approx(expected, abs=1e-12)


def test_crossing_time_missing():
    t, y = triangle()
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing_time(t, y, 1.5, "rising", 0)
    with pytest.raises(ValueError):
        crossing_time(t, y, 0.5, "up", 0)


@pytest.mark.parametrize("vin", [1.08, 1.32])
def test_release_to_off_delay(vin):
    record = step_down_record(vin=vin)
    delay = release_to_off_delay(record["time"], record["release"], record["iarray"], vin, EDGE)
    assert delay == pytest.approx(11.5 * NS, rel=1e-6)


def test_release_to_off_delay_failures():
    record = step_down_record()
    t = record["time"]
    with pytest.raises(MeasureError, match="rising crossing"):
        release_to_off_delay(t, np.zeros_like(t), record["iarray"], 1.08, EDGE)
    with pytest.raises(MeasureError, match="falling crossing"):
        release_to_off_delay(t, record["release"], np.full_like(t, 18.5e-3), 1.08, EDGE)
    with pytest.raises(MeasureError, match="array current"):
        release_to_off_delay(t, record["release"], np.zeros_like(t), 1.08, EDGE)


# command line, step up

@pytest.mark.parametrize("before, after, worst", [
    (4e-3, -2e-3, 4e-3), (-1e-3, -5e-3, -5e-3), (-6e-3, 3e-3, -6e-3), (1e-3, 7e-3, 7e-3),
])
def test_step_up_figures(tmp_path, capsys, before, after, worst):
    path = write_record(tmp_path / "up.txt", step_up_record(before, after))
    status, out, err = run_main(capsys, "up", path, "--edge", EDGE, "--end", END, "--vref", 0.8)
    assert status == 0, err
    result = figures(out)
    assert list(result) == ["hold_err_mv", "undershoot_mv", "settle_us", "ripple_mv", "mpa_set_ma",
                            "idle_code_changes", "mpa_ring_ratio", "release_edges"]
    assert result["hold_err_mv"] == pytest.approx(abs(worst) * 1e3, abs=1e-3)
    assert result["undershoot_mv"] == pytest.approx(100, abs=1e-3)
    assert result["settle_us"] == pytest.approx(settle_up_expected(before, after) / US, rel=1e-4)
    assert result["ripple_mv"] == pytest.approx(6, abs=1e-3)
    assert result["mpa_set_ma"] == pytest.approx(2.1005, abs=1e-4)
    assert result["idle_code_changes"] == 3
    assert result["mpa_ring_ratio"] == 0
    assert result["release_edges"] == 0


def release_points(pulses, vin):
    points = [(0.0, 0.0)]
    for start, width in pulses:
        points += [(start, 0.0), (start + 1 * NS, vin), (start + width, vin), (start + width + 1 * NS, 0.0)]
    points.append((END, 0.0))
    return points


def on_grid(record, *parts):
    """record interpolated onto its own times joined with parts."""
    t = grid(record["time"], *parts)
    moved = {name: np.interp(t, record["time"], values) for name, values in record.items() if name != "time"}
    moved["time"] = t
    return moved


def with_release(record, pulses, vin):
    """record on a grid that holds every corner of the release pulses (start, width), with those pulses."""
    points = release_points(pulses, vin)
    record = on_grid(record, corners(points))
    record["release"] = pwl(record["time"], points)
    return record


@pytest.mark.parametrize("vin, pulses, expected", [
    (1.08, [(EDGE - 1 * US, 50 * NS), (EDGE + 30 * NS, 15 * NS), (EDGE + 80 * NS, 15 * NS)], 2),
    (1.32, [(EDGE - 1 * US, 50 * NS), (EDGE + 30 * NS, 15 * NS), (EDGE + 80 * NS, 15 * NS)], 2),
    (1.32, [(EDGE + 30 * NS, 400 * NS)], 1),
    (1.08, [(EDGE - 20 * NS, 100 * NS), (EDGE + 200 * NS, 15 * NS), (EDGE + 300 * NS, 15 * NS)], 2),
    (1.08, [(EDGE - 1 * US, 50 * NS)], 0),
])
def test_step_up_counts_release_edges(tmp_path, capsys, vin, pulses, expected):
    path = write_record(tmp_path / "up.txt", with_release(step_up_record(), pulses, vin))
    status, out, err = run_main(capsys, "up", path, "--edge", EDGE, "--end", END)
    assert status == 0, err
    assert figures(out)["release_edges"] == expected


def test_step_up_missing_and_garbled_release(tmp_path):
    assert_rejects_missing_and_garbled(tmp_path, "up", step_up_record(), "release",
                                       ["time", "vout", "impa", "code", "release"], 5, "0.0.1")


def test_step_up_command(tmp_path):
    path = write_record(tmp_path / "up.txt", step_up_record())
    done = run_step("up", path, "--edge", EDGE, "--end", END, "--vref", 0.8)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    result = figures(done.stdout)
    assert result["hold_err_mv"] == pytest.approx(4, abs=1e-3)
    assert result["settle_us"] == pytest.approx(settle_up_expected(4e-3, -2e-3) / US, rel=1e-4)
    assert "idle_code_changes = 3\n" in done.stdout


def test_step_up_short_ripple_window(tmp_path, capsys):
    path = write_record(tmp_path / "up.txt", step_up_record(last_change=7.4 * US))
    status, out, err = run_main(capsys, "up", path, "--edge", EDGE, "--end", END)
    assert status != 0
    assert out == ""
    assert "ripple window" in err


def test_step_up_unsettled(tmp_path, capsys):
    record = step_up_record()
    record["vout"] = record["vout"] + np.where(record["time"] > 7.9 * US, 0.05, 0)
    path = write_record(tmp_path / "up.txt", record)
    status, out, err = run_main(capsys, "up", path, "--edge", EDGE, "--end", END)
    assert status != 0
    assert out == ""
    assert "settled value" in err


# command line, step down

@pytest.mark.parametrize("before, after, worst", [(-3e-3, 1e-3, -3e-3), (2e-3, 9e-3, 9e-3)])
def test_step_down_figures(tmp_path, capsys, before, after, worst):
    path = write_record(tmp_path / "down.txt", step_down_record(before, after))
    status, out, err = run_main(capsys, "down", path, "--edge", EDGE, "--end", END, "--vref", 0.8)
    assert status == 0, err
    result = figures(out)
    assert list(result) == ["overshoot_mv", "settle_us",
                            "release_off_ns", "hold_err_mv", "release_edges"]
    expected_settle = PEAK_TIME + TAU_DOWN * math.log((PEAK + before - after) / 8e-3)
    assert result["overshoot_mv"] == pytest.approx(120, abs=1e-3)
    assert result["settle_us"] == pytest.approx(expected_settle / US, rel=1e-4)
    assert result["release_off_ns"] == pytest.approx(11.5, abs=1e-3)
    assert result["hold_err_mv"] == pytest.approx(abs(worst) * 1e3, abs=1e-3)
    assert result["release_edges"] == 1


def test_step_down_command(tmp_path):
    path = write_record(tmp_path / "down.txt", step_down_record(vin=1.32))
    done = run_step("down", path, "--edge", EDGE, "--end", END, "--vref", 0.8)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["overshoot_mv"] == pytest.approx(120, abs=1e-3)
    assert result["release_off_ns"] == pytest.approx(11.5, abs=1e-3)
    assert result["hold_err_mv"] == pytest.approx(3, abs=1e-3)

    given = run_step("down", path, "--edge", EDGE, "--end", END, "--vin", 1.32)
    assert figures(given.stdout) == result


def test_step_down_release_never_asserts(tmp_path, capsys):
    record = step_down_record()
    record["release"] = np.full_like(record["time"], 0.02)
    path = write_record(tmp_path / "down.txt", record)
    status, out, err = run_main(capsys, "down", path, "--edge", EDGE, "--end", END)
    assert status != 0
    assert out == ""
    assert "never asserted" in err


def chatter_record(pulses):
    """Step-down record whose release rises at each (start, width) after the edge, plus one before it."""
    return with_release(step_down_record(),
                        [(EDGE + start, width) for start, width in [(-1 * US, 50 * NS)] + pulses], 1.08)


@pytest.mark.parametrize("pulses, expected", [
    ([(5 * NS, 200 * NS)], 1),
    ([(5 * NS, 100 * NS), (130 * NS, 20 * NS), (240 * NS, 5 * NS)], 3),
    ([(5 * NS, 5 * NS), (60 * NS, 20 * NS), (130 * NS, 100 * NS)], 3),
    ([(5 * NS, 20 * NS), (60 * NS, 20 * NS), (130 * NS, 20 * NS), (240 * NS, 20 * NS)], 4),
])
def test_step_down_counts_release_edges(tmp_path, capsys, pulses, expected):
    path = write_record(tmp_path / "down.txt", chatter_record(pulses))
    status, out, err = run_main(capsys, "down", path, "--edge", EDGE, "--end", END)
    assert status == 0, err
    assert figures(out)["release_edges"] == expected


def assert_rejects_missing_and_garbled(tmp_path, mode, record, column, order, row, bad):
    """The step run fails on a record without column, and on one whose line row holds bad in that column."""
    missing = dict(record)
    del missing[column]
    done = run_step(mode, write_record(tmp_path / "missing.txt", missing), "--edge", EDGE, "--end", END)
    assert done.returncode != 0
    assert done.stdout == ""
    assert f"no column {column}" in done.stderr

    path = write_record(tmp_path / "garbled.txt", record, order=order)
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[order.index(column)] = bad
    lines[row] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    done = run_step(mode, path, "--edge", EDGE, "--end", END)
    assert done.returncode != 0
    assert done.stdout == ""
    assert f"garbled.txt:{row + 1}: '{bad}' is not a number" in done.stderr


def test_step_down_missing_and_garbled_release(tmp_path):
    record = chatter_record([(5 * NS, 200 * NS)])
    assert_rejects_missing_and_garbled(tmp_path, "down", record, "release", ["time", "vout", "release", "iarray"],
                                       3, "1.08V")


# ringing of MPA's current after the last code change

RING_START = 7.2 * US
RING_FINAL = 2e-3
RING_KICK = 0.8e-3
RING_HALF = 10 * NS


def ring_record(current):
    # the array's drivers answer 2 ns after the code
    record = on_grid(step_up_record(last_change=RING_START - 2 * NS),
                     np.arange(RING_START, RING_START + 0.3 * US, 0.05 * NS))
    t = record["time"]
    elapsed = np.maximum(t - RING_START, 0)
    record["impa"] = np.where(t < RING_START, RING_FINAL + RING_KICK, RING_FINAL + current(elapsed))
    return record


def damped(zeta):
    """Deviation of a second-order loop's step response from its final value, damping ratio zeta."""
    omega = math.pi / RING_HALF
    sigma = zeta * omega / math.sqrt(1 - zeta ** 2)

    def current(elapsed):
        return RING_KICK * np.exp(-sigma * elapsed) * (np.cos(omega * elapsed) + sigma / omega * np.sin(omega * elapsed))
    return current


def half_cycles(ratios):
    """Half-cosine lobes of alternating sign, each lobe's peak the last times the next ratio."""
    peaks = [RING_KICK]
    for ratio in ratios:
        peaks.append(peaks[-1] * ratio)

    def current(elapsed):
        lobe = np.floor(elapsed / RING_HALF + 0.5).astype(int)
        inside = (lobe >= 0) & (lobe < len(peaks))
        peak = np.array(peaks)[np.clip(lobe, 0, len(peaks) - 1)]
        shape = np.cos(math.pi * (elapsed - lobe * RING_HALF) / RING_HALF)
        return np.where(inside, (-1.0) ** lobe * peak * shape, 0.0)
    return current


def ring_figure(tmp_path, capsys, current):
    path = write_record(tmp_path / "up.txt", ring_record(current))
    status, out, err = run_main(capsys, "up", path, "--edge", EDGE, "--end", END)
    assert status == 0, err
    return figures(out)["mpa_ring_ratio"]


@pytest.mark.parametrize("zeta", [0.45, 0.25])
def test_ring_ratio_of_damped_sinusoid(tmp_path, capsys, zeta):
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert ring_figure(tmp_path, capsys, damped(zeta)) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("ratios", [(0.15, 0.3, 0.05, 0.05), (0.3, 0.15, 0.05, 0.05)])
def test_ring_ratio_takes_worst_pair(tmp_path, capsys, ratios):
    assert ring_figure(tmp_path, capsys, half_cycles(ratios)) == pytest.approx(0.3, rel=1e-3)


def test_ring_ratio_ignores_ripple_below_floor(tmp_path, capsys):
    assert ring_figure(tmp_path, capsys, half_cycles((0.2, 0.2, 0.9, 0.9))) == pytest.approx(0.2, rel=1e-3)


def test_ring_ratio_zero_without_ringing(tmp_path, capsys):
    def settle(elapsed):
        return RING_KICK * np.exp(-elapsed / (5 * NS))
    assert ring_figure(tmp_path, capsys, settle) == 0


def test_ring_ratio_needs_a_deviation(tmp_path, capsys):
    record = ring_record(lambda elapsed: np.zeros_like(elapsed))
    record["impa"] = np.full_like(record["time"], RING_FINAL)
    path = write_record(tmp_path / "up.txt", record)
    status, out, err = run_main(capsys, "up", path, "--edge", EDGE, "--end", END)
    assert status != 0
    assert out == ""
    assert "does not leave its final value" in err


def test_ring_ratio_missing_and_garbled_current(tmp_path):
    record = ring_record(damped(0.45))
    assert_rejects_missing_and_garbled(tmp_path, "up", record, "impa", ["time", "vout", "impa", "code", "release"], 5,
                                       "2.0e-3m")


# command line, start-up

def test_startup_figure(tmp_path, capsys):
    path = write_record(tmp_path / "txt", startup_record())
    status, out, err = run_main(capsys, "startup", path, "--start", START, "--end", END, "--tolerance", 0.02)
    assert status == 0, err
    assert list(figures(out)) == ["startup_us"]
    expected = DELAY + TAU_START * math.log(50)
    assert figures(out)["startup_us"] == pytest.approx(expected / US, rel=1e-4)


def test_startup_overshoot(tmp_path, capsys):
    points = [(0, 0), (START, 0), (1.5 * US, 0.85), (2.5 * US, 0.8), (END, 0.8)]
    t = grid(np.linspace(0, END, 801), corners(points))
    path = write_record(tmp_path / "txt", {"time": t, "vout": pwl(t, points)})
    status, out, err = run_main(capsys, "startup", path, "--start", START, "--end", END)
    assert status == 0, err
    # back inside +2 % (0.816 V) 0.68 us into the fall from 0.85 V
    assert figures(out)["startup_us"] == pytest.approx(1.68, rel=1e-6)


def test_startup_command(tmp_path):
    path = write_record(tmp_path / "txt", startup_record())
    done = run_step("startup", path, "--start", START, "--end", END, "--tolerance", 0.02)
    assert done.returncode == 0, done.stderr
    expected = DELAY + TAU_START * math.log(50)
    assert figures(done.stdout)["startup_us"] == pytest.approx(expected / US, rel=1e-4)


# command line failures

def test_command_missing_file(tmp_path):
    done = run_step("up", tmp_path / "absent.txt", "--edge", EDGE, "--end", END, "--vref", 0.8)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "absent.txt: cannot read" in done.stderr


def test_command_missing_column(tmp_path):
    record = step_down_record()
    del record["iarray"]
    path = write_record(tmp_path / "down.txt", record)
    done = run_step("down", path, "--edge", EDGE, "--end", END, "--vref", 0.8)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no column iarray" in done.stderr


@pytest.mark.parametrize("arguments", [
    ("up", "--edge", 0.2 * US, "--end", END),
    ("up", "--edge", EDGE, "--end", 9 * US),
    ("startup", "--start", START, "--end", 0.3 * US),
])
def test_command_window_outside_record(tmp_path, capsys, arguments):
    path = write_record(tmp_path / "up.txt", step_up_record())
    mode, *options = arguments
    status, out, err = run_main(capsys, mode, path, *options)
    assert status != 0
    assert out == ""
    assert "outside the record" in err


def test_command_garbled_record(tmp_path, capsys):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(valid_lines()[:6] + [" 5.0e-09 0.8e"] + valid_lines()[7:]) + "\n")
    status, out, err = run_main(capsys, "startup", path)
    assert status != 0
    assert out == ""
    assert "bad.txt:7: '0.8e' is not a number" in err


# load pulses

PULSES = [(1 * US, 1.05 * US), (3 * US, 3.2 * US), (5 * US, 5.5 * US)]
PULSE_END = 7 * US


def pulse_record(levels, overshoots, undershoots):
    points = [(0.0, levels[0])]
    for (fall, rise), level, over, under, following in zip(
            PULSES, levels, overshoots, undershoots, levels[1:] + levels[-1:]):
        points += [(fall, level), (fall + 15 * NS, level + over), (rise, level),
                   (rise + 20 * NS, level - under), (rise + 300 * NS, following)]
    points.append((PULSE_END, levels[-1]))
    t = grid(np.linspace(0, PULSE_END, 1401), corners(points))
    return {"time": t, "vout": pwl(t, points)}


def pulse_arguments(path, pulses=PULSES):
    return ["pulses", path] + [value for pulse in pulses for value in ("--pulse", *pulse)]


@pytest.mark.parametrize("overshoots, undershoots", [
    ((0.12, 0.09, 0.1), (0.06, 0.15, 0.08)),
    ((0.1, 0.09, 0.12), (0.15, 0.06, 0.08)),
    ((0.09, 0.12, 0.1), (0.08, 0.06, 0.15)),
])
def test_pulse_figures(tmp_path, capsys, overshoots, undershoots):
    # each pulse is judged against its own level before the drop, 5 mV apart
    levels = [0.8, 0.805, 0.797]
    path = write_record(tmp_path / "pulses.txt", pulse_record(levels, overshoots, undershoots))
    status, out, err = run_main(capsys, *pulse_arguments(path))
    assert status == 0, err
    result = figures(out)
    assert list(result) == ["undershoot_mv", "overshoot_mv"]
    assert result["undershoot_mv"] == pytest.approx(150, abs=1e-6)
    assert result["overshoot_mv"] == pytest.approx(120, abs=1e-6)


def test_pulse_counts_undershoot_before_return(tmp_path, capsys):
    record = pulse_record([0.8] * 3, (0.1,) * 3, (0.05,) * 3)
    notch = (record["time"] >= 3.1 * US) & (record["time"] <= 3.12 * US)
    record["vout"] = np.where(notch, 0.67, record["vout"])
    path = write_record(tmp_path / "pulses.txt", record)
    status, out, err = run_main(capsys, *pulse_arguments(path))
    assert status == 0, err
    assert figures(out)["undershoot_mv"] == pytest.approx(130, abs=1e-6)


def test_pulse_command(tmp_path):
    record = pulse_record([0.8, 0.805, 0.797], (0.12, 0.09, 0.1), (0.06, 0.15, 0.08))
    path = write_record(tmp_path / "pulses.txt", record)
    done = run_step(*pulse_arguments(path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"undershoot_mv": 150, "overshoot_mv": 120}, abs=1e-3)


@pytest.mark.parametrize("pulses, message", [
    ([(1 * US, 0.9 * US)], "returns at 0.9 us, not after it"),
    ([(3 * US, 3.2 * US), (1 * US, 1.05 * US)], "falls before its last return at 3.2 us"),
    ([(1 * US, 1.05 * US), (6.5 * US, 6.6 * US)], "outside the record"),
    ([(0.3 * US, 0.4 * US)], "outside the record"),
])
def test_pulse_bad_windows(tmp_path, capsys, pulses, message):
    path = write_record(tmp_path / "pulses.txt", pulse_record([0.8] * 3, (0.1,) * 3, (0.05,) * 3))
    status, out, err = run_main(capsys, *pulse_arguments(path, pulses))
    assert status != 0
    assert out == ""
    assert message in err


def test_pulse_needs_a_pulse(tmp_path):
    path = write_record(tmp_path / "pulses.txt", pulse_record([0.8] * 3, (0.1,) * 3, (0.05,) * 3))
    done = run_step("pulses", path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "--pulse" in done.stderr


# command line, step down with the code frozen

def freeze_record(code_after):
    record = step_down_record()
    t = record["time"]
    code = [(0.0, 0), (1 * US, 0), (1.001 * US, 17.96), (EDGE + 6 * NS, 17.96), (EDGE + 7 * NS, 0),
            (EDGE + 1 * US, 0), (EDGE + 1.001 * US, code_after), (END, code_after)]
    record["code"] = pwl(t, code)
    return record


@pytest.mark.parametrize("code_after, expected", [(0, 0), (0.04, 0), (17.96, 18), (3, 3)])
def test_freeze_figures(tmp_path, capsys, code_after, expected):
    path = write_record(tmp_path / "freeze.txt", freeze_record(code_after))
    status, out, err = run_main(capsys, "freeze", path, "--edge", EDGE, "--end", END)
    assert status == 0, err
    assert list(figures(out)) == ["overshoot_mv", "code_after_release"]
    assert figures(out)["overshoot_mv"] == pytest.approx(120, abs=1e-3)
    assert f"code_after_release = {expected}\n" in out


def test_freeze_reads_only_the_end(tmp_path, capsys):
    # a code that comes back and clears again before the last 0.5 us is not read
    record = freeze_record(0)
    record["code"] = record["code"] + 5 * ((record["time"] > 6 * US) & (record["time"] < 7.4 * US))
    path = write_record(tmp_path / "freeze.txt", record)
    status, out, err = run_main(capsys, "freeze", path, "--edge", EDGE, "--end", END)
    assert status == 0, err
    assert "code_after_release = 0\n" in out
    status, out, err = run_main(capsys, "freeze", path, "--edge", EDGE, "--end", 7.3 * US)
    assert status == 0, err
    assert "code_after_release = 5\n" in out


def test_freeze_missing_code(tmp_path):
    record = freeze_record(0)
    del record["code"]
    path = write_record(tmp_path / "freeze.txt", record)
    done = run_step("freeze", path, "--edge", EDGE)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no column code" in done.stderr


# command line, forced code

EXIT = 4.75 * US
FORCE_END = 5.25 * US


def forced_record(first, second, code_after, rise=0.0):
    iarray = [(0.0, 0.0), (0.25 * US, 0.0), (0.26 * US, first), (2 * US, first), (2.2 * US, second),
              (3.25 * US, second), (3.251 * US, second + rise), (3.5 * US, second + rise),
              (3.7 * US, first), (EXIT + 30 * NS, first), (EXIT + 31 * NS, 0.0), (FORCE_END, 0.0)]
    code = [(0.0, 0), (0.25 * US, 0), (0.251 * US, 96), (EXIT + 30 * NS, 96), (EXIT + 31 * NS, 0),
            (EXIT + 200 * NS, 0), (EXIT + 201 * NS, code_after), (FORCE_END, code_after)]
    t = grid(np.linspace(0, FORCE_END, 1051), corners(iarray, code))
    return {"time": t, "iarray": pwl(t, iarray), "code": pwl(t, code)}


def forced_arguments(path):
    return ["forced", path, "--case", 1.5 * US, 2 * US, "--case", 3 * US, 3.5 * US, "--exit", EXIT]


@pytest.mark.parametrize("first, second, code_after, expected", [
    (24e-3, 21.5e-3, 0, 0), (21.5e-3, 24e-3, 0, 0), (24e-3, 21.5e-3, 96, 96),
])
def test_forced_figures(tmp_path, capsys, first, second, code_after, expected):
    path = write_record(tmp_path / "forced.txt", forced_record(first, second, code_after))
    status, out, err = run_main(capsys, *forced_arguments(path))
    assert status == 0, err
    result = figures(out)
    assert list(result) == ["array_ma", "code_after_exit"]
    assert result["array_ma"] == pytest.approx(21.5, abs=1e-6)
    assert f"code_after_exit = {expected}\n" in out


def test_forced_averages_case_window(tmp_path, capsys):
    # half the second window at 21.5 mA and half at 26.5 mA averages 24 mA
    record = forced_record(25e-3, 21.5e-3, 0, rise=5e-3)
    path = write_record(tmp_path / "forced.txt", record)
    status, out, err = run_main(capsys, *forced_arguments(path))
    assert status == 0, err
    assert figures(out)["array_ma"] == pytest.approx(24, abs=0.005)


def test_forced_command_failures(tmp_path):
    record = forced_record(24e-3, 21.5e-3, 0)
    path = write_record(tmp_path / "forced.txt", record)
    done = run_step("forced", path, "--case", 3 * US, 3.5 * US)
    assert done.returncode != 0
    assert "--exit" in done.stderr

    done = run_step("forced", path, "--case", 5 * US, 5.5 * US, "--exit", EXIT)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "outside the record" in done.stderr

    done = run_step("forced", path, "--case", 3 * US, 3.5 * US, "--exit", 5.2 * US)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "is empty" in done.stderr

    del record["iarray"]
    path = write_record(tmp_path / "forced.txt", record)
    done = run_step(*forced_arguments(path))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no column iarray" in done.stderr


# synthetic single-event run

SE_FIRST = 1.01 * US
SE_GAP = 2.5 * US
SE_END = SE_FIRST + 2 * SE_GAP
SE_OFFSET = 5e-3
SE_RISE = 5 * NS
SINGLE_EVENT = ROOT / "measure" / "single_event.py"


def single_event_record(on=(0.06, 0.2 * US), off=(0.12, 0.3 * US), codes=(36, 0, 36, 35), release_pulses=(1, 0)):
    """VOUT 5 mV above 0.800 V, a rise after the first pulse and a fall after the second, each decaying.

    codes are the code before the pulses, its value after the first pulse, at the end of the first window and at
    the end of the second. Each pulse's release fires that many 4 ns pulses from 2 ns after it.
    """
    before, cleared, first_end, second_end = codes
    code = [(0.0, before), (SE_FIRST + 5 * NS, before), (SE_FIRST + 6 * NS, cleared),
            (SE_FIRST + 1.5 * US, first_end), (SE_FIRST + SE_GAP + 100 * NS, first_end),
            (SE_FIRST + SE_GAP + 101 * NS, second_end), (SE_END, second_end)]
    release = [(0.0, 0.0)]
    for pulse, count in zip((SE_FIRST, SE_FIRST + SE_GAP), release_pulses):
        for k in range(count):
            start = pulse + 2 * NS + 20 * k * NS
            release += [(start, 0.0), (start + 0.1 * NS, 1.2), (start + 4 * NS, 1.2), (start + 4.1 * NS, 0.0)]
    release.append((SE_END, 0.0))

    t = grid(np.linspace(0, SE_END, 1201), np.linspace(SE_FIRST, SE_FIRST + 1.5 * US, 6001),
             np.linspace(SE_FIRST + SE_GAP, SE_FIRST + SE_GAP + 1.5 * US, 6001), corners(code, release),
             SE_FIRST + SE_RISE, SE_FIRST + SE_GAP + SE_RISE)
    vout = np.full_like(t, 0.8 + SE_OFFSET)
    for pulse, (amplitude, tau), sign in ((SE_FIRST, on, 1), (SE_FIRST + SE_GAP, off, -1)):
        rising = (t >= pulse) & (t < pulse + SE_RISE)
        decaying = t >= pulse + SE_RISE
        vout += sign * np.where(rising, amplitude * (t - pulse) / SE_RISE, 0.0)
        vout += sign * np.where(decaying, amplitude * np.exp(-(t - pulse - SE_RISE) / tau), 0.0)
    return {"time": t, "vout": vout, "code": pwl(t, code), "release": pwl(t, release)}


def single_event_arguments(path, pulses=(SE_FIRST, SE_FIRST + SE_GAP), window=SE_GAP):
    return ["measure", path, "--window", window] + [value for pulse in pulses for value in ("--pulse", pulse)]


def run_single_event(capsys, *arguments):
    from measure import single_event
    status = single_event.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def se_settle(amplitude, tau):
    return SE_RISE + tau * math.log(amplitude / 8e-3)


@pytest.mark.parametrize("on, off, codes, changes, worst", [
    ((0.06, 0.2 * US), (0.12, 0.3 * US), (36, 0, 36, 35), (0, -1), 1),
    ((0.12, 0.3 * US), (0.06, 0.2 * US), (36, 0, 33, 36), (-3, 0), 3),
])
def test_single_event_figures(tmp_path, capsys, on, off, codes, changes, worst):
    path = write_record(tmp_path / "single_event.txt", single_event_record(on, off, codes))
    status, out, err = run_single_event(capsys, *single_event_arguments(path))
    assert status == 0, err
    result = figures(out)

    # the first pulse lifts VOUT from 5 mV above 0.800 V, the second pulls it down from there
    assert result["on_excursion_mv"] == pytest.approx((on[0] + SE_OFFSET) * 1e3, abs=0.01)
    assert result["off_excursion_mv"] == pytest.approx((off[0] - SE_OFFSET) * 1e3, abs=0.05)
    assert result["excursion_mv"] == pytest.approx(max(on[0] + SE_OFFSET, off[0] - SE_OFFSET) * 1e3, abs=0.05)
    assert result["on_settle_us"] == pytest.approx(se_settle(*on) / US, abs=2e-3)
    assert result["off_settle_us"] == pytest.approx(se_settle(*off) / US, abs=2e-3)
    assert result["settle_us"] == pytest.approx(max(se_settle(*on), se_settle(*off)) / US, abs=2e-3)
    assert (result["on_code_change"], result["off_code_change"]) == changes
    assert result["code_change_units"] == worst
    assert result["code_before"] == 36
    assert (result["on_release_edges"], result["off_release_edges"]) == (1, 0)
    assert (result["start_release_edges"], result["start_code_changes"]) == (0, 0)
    assert result["start_drift_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("release_pulses", [(3, 0), (0, 2)])
def test_single_event_release_edges_by_window(tmp_path, capsys, release_pulses):
    path = write_record(tmp_path / "single_event.txt", single_event_record(release_pulses=release_pulses))
    status, out, err = run_single_event(capsys, *single_event_arguments(path))
    assert status == 0, err
    result = figures(out)
    assert (result["on_release_edges"], result["off_release_edges"]) == release_pulses


def test_single_event_start_disturbed(tmp_path, capsys):
    # a release, a code step and a 1 mV rise of VOUT within the half microsecond before the first pulse
    record = single_event_record()
    t = record["time"]
    late = (t > SE_FIRST - 0.2 * US) & (t < SE_FIRST)
    record["vout"] = np.where(late, record["vout"] + 1e-3, record["vout"])
    record["code"] = np.where(late, 37.0, record["code"])
    record["release"] = np.where((t > SE_FIRST - 0.3 * US) & (t < SE_FIRST - 0.29 * US), 1.2, record["release"])
    path = write_record(tmp_path / "single_event.txt", record)
    status, out, err = run_single_event(capsys, *single_event_arguments(path))
    assert status == 0, err
    result = figures(out)
    assert result["start_release_edges"] == 1
    assert result["start_code_changes"] == 2
    # 1 mV over 0.2 of the later 0.25 us, less the earlier half's share of none
    assert result["start_drift_mv"] == pytest.approx(0.8, abs=0.01)
    assert result["code_before"] == 37


def test_single_event_not_settled(tmp_path, capsys):
    # a decay of 2 us leaves VOUT 34 mV from its level before the pulses at the window's end, which must fail
    path = write_record(tmp_path / "single_event.txt", single_event_record(off=(0.12, 2 * US)))
    status, out, err = run_single_event(capsys, *single_event_arguments(path))
    assert status != 0
    assert out == ""
    assert "from the settled value" in err


@pytest.mark.parametrize("pulses, window, message", [
    ((SE_FIRST,), SE_GAP, "1 pulses given"),
    ((SE_FIRST, SE_FIRST + SE_GAP, SE_END), SE_GAP, "3 pulses given"),
    ((SE_FIRST, SE_FIRST + 2 * US), SE_GAP, "comes within the window"),
    ((SE_FIRST + SE_GAP, SE_FIRST), SE_GAP, "comes within the window"),
    ((SE_FIRST, SE_FIRST + SE_GAP + 0.1 * US), SE_GAP, "outside the record"),
    ((SE_FIRST, SE_FIRST + SE_GAP), 0.4 * US, "not longer than"),
])
def test_single_event_bad_pulses(tmp_path, capsys, pulses, window, message):
    path = write_record(tmp_path / "single_event.txt", single_event_record())
    status, out, err = run_single_event(capsys, *single_event_arguments(path, pulses, window))
    assert status != 0
    assert out == ""
    assert message in err


def test_single_event_command(tmp_path):
    path = write_record(tmp_path / "single_event.txt", single_event_record())
    done = subprocess.run([sys.executable, str(SINGLE_EVENT), *map(str, single_event_arguments(path))],
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["excursion_mv"] == pytest.approx(115, abs=0.01)


@pytest.mark.parametrize("change", ["missing", "no_release", "garbled", "empty"])
def test_single_event_bad_record(tmp_path, capsys, change):
    path = tmp_path / "single_event.txt"
    record = single_event_record()
    if change == "no_release":
        del record["release"]
    if change != "missing":
        write_record(path, record)
    if change == "garbled":
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    if change == "empty":
        path.write_text("")
    status, out, err = run_single_event(capsys, *single_event_arguments(path))
    assert status != 0
    assert out == ""
    assert err.startswith("single_event.py: ")


def test_single_event_run_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    status, out, err = run_single_event(capsys, "run")
    assert status != 0
    assert out == ""
    assert "SIGNOFF_HEADER and SIGNOFF_DIR must be set" in err
