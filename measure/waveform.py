import math

import numpy as np


MINIMUM_ROWS = 10


class MeasureError(Exception):
    """A record or a window that cannot give the figure asked for."""


class NotSettled(MeasureError):
    """A signal still outside its band at the end of the window."""


def _us(seconds):
    return f"{seconds * 1e6:.6g} us"


def read_wrdata(path, columns=(), scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays by column name. Every name in columns must
    be present. Decks should set numdgt to 12 or more before wrdata, because
    the default eight digits can print two close time points alike, and such a
    record is refused as time not increasing.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    header_line, names = numbered[0]
    if scale not in names:
        raise MeasureError(f"{path}: header has no {scale} column (was wr_vecnames set?)")
    duplicated = sorted({name for name in names if names.count(name) > 1})
    if duplicated:
        raise MeasureError(f"{path}: column {duplicated[0]} appears twice in the header")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {missing[0]} (columns are {' '.join(names)})")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}:{number}: {bad!r} is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)

    if len(rows) < MINIMUM_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {MINIMUM_ROWS} needed")

    table = np.array(rows)
    record = {name: table[:, index] for index, name in enumerate(names)}
    stalls = np.flatnonzero(np.diff(record[scale]) <= 0)
    if stalls.size:
        number = numbered[1 + stalls[0] + 1][0]
        raise MeasureError(f"{path}:{number}: {scale} does not increase")
    return record


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and signal must be one-dimensional arrays of equal length")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must have at least two points and increase")
    return t, y


def _bounds(t, t0, t1):
    # an end at the stop time can sit a printing rounding beyond the last row
    slack = 1e-7 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(
            f"window [{_us(t0)}, {_us(t1)}] lies outside the record [{_us(t[0])}, {_us(t[-1])}]")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    if not t1 > t0:
        raise MeasureError(f"window [{_us(t0)}, {_us(t1)}] is empty")
    return t0, t1


def _window(t, y, t0, t1):
    t, y = _trace(t, y)
    t0, t1 = _bounds(t, t0, t1)
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return times, values


def window_mean(t, y, t0, t1):
    """Time-weighted (trapezoid) mean of y over [t0, t1]."""
    times, values = _window(t, y, t0, t1)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (times[-1] - times[0]))


def window_min(t, y, t0, t1):
    return float(np.min(_window(t, y, t0, t1)[1]))


def window_max(t, y, t0, t1):
    return float(np.max(_window(t, y, t0, t1)[1]))


def window_peak_to_peak(t, y, t0, t1):
    values = _window(t, y, t0, t1)[1]
    return float(np.max(values) - np.min(values))


def settle_time(t, v, t_edge, band, t_end, final=None):
    """Time after t_edge at which v enters +/-band of its final value for good.

    The final value is the time-weighted mean of the last 10 % of the window
    unless given. The result is the interpolated entry into the band after the
    last sample outside it, and 0 if v never leaves the band. A signal still
    outside the band at t_end raises NotSettled instead of returning a number,
    because no finite figure would be a fair settling time for it.
    """
    if not band > 0:
        raise MeasureError(f"settling band {band:.6g} must be positive")
    times, values = _window(t, v, t_edge, t_end)
    if final is None:
        final = window_mean(t, v, times[-1] - 0.1 * (times[-1] - times[0]), times[-1])

    deviation = values - final
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise NotSettled(
            f"still {deviation[-1] * 1e3:.4g} mV from the settled value {final:.6g} "
            f"at {_us(times[-1])}, band +/-{band * 1e3:.4g} mV")
    if not outside.any():
        return 0.0

    last = np.flatnonzero(outside)[-1]
    limit = band if deviation[last] > 0 else -band
    fraction = (limit - deviation[last]) / (deviation[last + 1] - deviation[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - times[0])


def code_changes(t, code, t0, t1, step=0.5, merge=10e-9):
    """Times in [t0, t1] at which the code leaves its held value by step.

    A change of several units ramps through the values between, and the bits
    of one change need not switch together, so crossings closer than merge
    count as one change, timed at its first crossing.
    """
    times, values = _window(t, code, t0, t1)
    held = values[0]
    changes = []
    previous = -math.inf
    for index in range(1, len(values)):
        if abs(values[index] - held) < step:
            continue
        before, after = values[index - 1], values[index]
        limit = held + math.copysign(step, after - held)
        crossing = times[index - 1] + (limit - before) / (after - before) * (times[index] - times[index - 1])
        if crossing - previous > merge:
            changes.append(float(crossing))
        previous = crossing
        held = after
    return changes


def last_change_time(t, code, t0, t1, step=0.5):
    """Time of the last code change in [t0, t1], or None if the code held."""
    changes = code_changes(t, code, t0, t1, step)
    return changes[-1] if changes else None


def crossing_time(t, y, level, direction, t0, t1=None):
    """First interpolated crossing of level after t0, rising or falling."""
    crossings = crossing_times(t, y, level, direction, t0, t1)
    if not crossings:
        trace_t, trace_y = _trace(t, y)
        times = _window(trace_t, trace_y, t0, trace_t[-1] if t1 is None else t1)[0]
        raise MeasureError(f"no {direction} crossing of {level:.6g} in [{_us(times[0])}, {_us(times[-1])}]")
    return crossings[0]


def release_to_off_delay(t, release, iarray, vdd, t0):
    """Time from release rising through vdd/2 until iarray falls below 10 % of its value then."""
    released = crossing_time(t, release, vdd / 2, "rising", t0)
    current = float(np.interp(released, t, iarray))
    if not current > 0:
        raise MeasureError(f"array current is {current * 1e3:.4g} mA when the release asserts at {_us(released)}")
    off = crossing_time(t, iarray, 0.1 * current, "falling", released)
    return off - released


def crossing_times(t, y, level, direction, t0, t1=None):
    """Every interpolated crossing of level in [t0, t1], rising or falling."""
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    t, y = _trace(t, y)
    times, values = _window(t, y, t0, t[-1] if t1 is None else t1)

    above = values >= level
    if direction == "rising":
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    fractions = (level - values[hits]) / (values[hits + 1] - values[hits])
    return [float(time) for time in times[hits] + fractions * (times[hits + 1] - times[hits])]


def half_cycle_peaks(t, y, t0, t1):
    """Largest magnitude of y in each stretch of one sign in [t0, t1], in order.

    The last stretch is cut at t1, so its peak may not have been reached.
    """
    values = _window(t, y, t0, t1)[1]
    signs = np.sign(values)
    nonzero = np.flatnonzero(signs)
    if not nonzero.size:
        return []
    signs = signs[nonzero]
    magnitudes = np.abs(values[nonzero])
    starts = np.concatenate(([0], np.flatnonzero(signs[1:] != signs[:-1]) + 1, [signs.size]))
    peaks = [float(np.max(magnitudes[begin:end])) for begin, end in zip(starts[:-1], starts[1:])]
    return peaks
