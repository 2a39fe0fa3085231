import argparse
import math
import sys
from pathlib import Path

import numpy as np

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import (
    MeasureError,
    code_changes,
    crossing_times,
    half_cycle_peaks,
    last_change_time,
    read_wrdata,
    release_to_off_delay,
    settle_time,
    window_max,
    window_mean,
    window_min,
    window_peak_to_peak,
)


US = 1e-6
NS = 1e-9
MV = 1e-3
MA = 1e-3

SETTLE_BAND = 8 * MV
PEAK_SPAN = 1 * US
HOLD_SPAN = 0.5 * US
HOLD_GAP = 0.05 * US
RIPPLE_DELAY = 0.2 * US
RIPPLE_SPAN = 1 * US
RIPPLE_MINIMUM = 0.5 * US
EXIT_DELAY = 0.1 * US
RING_SPAN = 0.2 * US
RING_PAIRS = 3
RING_FLOOR = 0.1
LOWEST_VIN = 1.08


def pre_edge_window(edge):
    return edge - HOLD_SPAN, edge - HOLD_GAP


def hold_error(t, vout, vref, edge, end):
    errors = [
        window_mean(t, vout, *pre_edge_window(edge)) - vref,
        window_mean(t, vout, end - HOLD_SPAN, end) - vref,
    ]
    return max(abs(error) for error in errors)


def ring_ratio(t, current, start, end):
    """Largest ratio of successive half-cycle peaks of current about its final value after start.

    The final value is the mean of the record's last HOLD_SPAN. Only the first
    RING_PAIRS pairs count, and a pair only while its first peak stands above
    RING_FLOOR of the first, so that ripple under a settled ring is not taken
    for it. A deviation that never changes sign gives 0.
    """
    final = window_mean(t, current, end - HOLD_SPAN, end)
    stop = min(start + RING_SPAN, end)
    peaks = half_cycle_peaks(t, np.asarray(current) - final, start, stop)
    if not peaks or not peaks[0] > 0:
        raise MeasureError(f"MPA current does not leave its final value {final / MA:.4g} mA after "
                           f"{start / US:.4g} us")
    closed = peaks[:-1] if len(peaks) > 1 else peaks
    ratios = []
    for earlier, later in list(zip(closed, closed[1:]))[:RING_PAIRS]:
        if earlier < RING_FLOOR * peaks[0]:
            break
        ratios.append(later / earlier)
    return max(ratios, default=0.0)


def step_up(record, edge, end, vref):
    t, vout, code = record["time"], record["vout"], record["code"]
    before = window_mean(t, vout, *pre_edge_window(edge))

    # ripple window
    changed = last_change_time(t, code, edge, end)
    steady = edge if changed is None else changed
    quiet = max(steady + RIPPLE_DELAY, end - RIPPLE_SPAN)
    if end - quiet < RIPPLE_MINIMUM:
        raise MeasureError(
            f"ripple window from {quiet / US:.4g} to {end / US:.4g} us is shorter than "
            f"{RIPPLE_MINIMUM / US:.2g} us, code steady from {steady / US:.4g} us")

    return [
        ("hold_err_mv", hold_error(t, vout, vref, edge, end) / MV),
        ("undershoot_mv", (before - window_min(t, vout, edge, edge + PEAK_SPAN)) / MV),
        ("settle_us", settle_time(t, vout, edge, SETTLE_BAND, end) / US),
        ("ripple_mv", window_peak_to_peak(t, vout, quiet, end) / MV),
        ("mpa_set_ma", window_mean(t, record["impa"], end - HOLD_SPAN, end) / MA),
        ("idle_code_changes", len(code_changes(t, code, t[0], edge))),
        ("mpa_ring_ratio", ring_ratio(t, record["impa"], steady, end)),
    ]


def step_down(record, edge, end, vref, vin=None):
    t, vout, release = record["time"], record["vout"], record["release"]
    before = window_mean(t, vout, *pre_edge_window(edge))

    # release threshold
    # The release output swings rail to rail, so its own high level stands for
    # VIN when none is given. A level below half the lowest VIN never asserted.
    if vin is None:
        vin = window_max(t, release, edge, end)
        if vin < LOWEST_VIN / 2:
            raise MeasureError(
                f"release never rose above {vin:.4g} V after the edge, so it never asserted")

    return [
        ("overshoot_mv", (window_max(t, vout, edge, edge + PEAK_SPAN) - before) / MV),
        ("settle_us", settle_time(t, vout, edge, SETTLE_BAND, end) / US),
        ("release_off_ns", release_to_off_delay(t, release, record["iarray"], vin, edge) / NS),
        ("hold_err_mv", hold_error(t, vout, vref, edge, end) / MV),
        ("release_edges", len(crossing_times(t, release, vin / 2, "rising", edge, end))),
    ]


def rise_release_edges(record, edge, end):
    # A load rise should fire no release, which may then never assert, so its level is not taken from the
    # record. The release output swings from VSS to VIN, and half the lowest VIN lies below half of any VIN.
    t = record["time"]
    return [("release_edges", len(crossing_times(t, record["release"], LOWEST_VIN / 2, "rising", edge, end)))]


def load_pulses(record, pulses):
    """Worst undershoot and overshoot over load drops that return, each against VOUT before its drop."""
    t, vout = record["time"], record["vout"]
    if not pulses:
        raise MeasureError("no load pulse given")
    undershoots, overshoots = [], []
    previous = -math.inf
    for fall, rise in pulses:
        if not rise > fall:
            raise MeasureError(f"load falling at {fall / US:.4g} us returns at {rise / US:.4g} us, not after it")
        if not fall > previous:
            raise MeasureError(
                f"load falling at {fall / US:.4g} us falls before its last return at {previous / US:.4g} us")
        previous = rise
        before = window_mean(t, vout, *pre_edge_window(fall))
        undershoots.append(before - window_min(t, vout, fall, rise + PEAK_SPAN))
        overshoots.append(window_max(t, vout, fall, rise + PEAK_SPAN) - before)
    return [
        ("undershoot_mv", max(undershoots) / MV),
        ("overshoot_mv", max(overshoots) / MV),
    ]


def held_code(t, code, t0, t1):
    """Largest code held in [t0, t1], to the nearest unit."""
    return int(round(window_max(t, code, t0, t1)))


def freeze(record, edge, end):
    t, vout = record["time"], record["vout"]
    before = window_mean(t, vout, *pre_edge_window(edge))
    return [
        ("overshoot_mv", (window_max(t, vout, edge, edge + PEAK_SPAN) - before) / MV),
        ("code_after_release", held_code(t, record["code"], end - HOLD_SPAN, end)),
    ]


def forced(record, cases, exit_time, end):
    t = record["time"]
    if not cases:
        raise MeasureError("no case window given")
    currents = [window_mean(t, record["iarray"], start, stop) for start, stop in cases]
    return [
        ("array_ma", min(currents) / MA),
        ("code_after_exit", held_code(t, record["code"], exit_time + EXIT_DELAY, end)),
    ]


def startup(record, start, end, tolerance):
    t, vout = record["time"], record["vout"]
    final = window_mean(t, vout, end - HOLD_SPAN, end)
    if not final > 0:
        raise MeasureError(f"VOUT ends at {final:.4g} V, so it never started")
    return [
        ("startup_us", settle_time(t, vout, start, tolerance * final, end, final=final) / US),
    ]


def parse(argv):
    parser = argparse.ArgumentParser(prog="step.py", description="Figures of a transient bench record.")
    modes = parser.add_subparsers(dest="mode", required=True)

    up = modes.add_parser("up", help="load step from 0.5 to 20 mA")
    down = modes.add_parser("down", help="load step from 20 to 0.5 mA")
    for mode in (up, down):
        mode.add_argument("file", help="wrdata record")
        mode.add_argument("--edge", type=float, required=True, help="start of the load edge, s")
        mode.add_argument("--end", type=float, help="end of the record used, s (default: last row)")
        mode.add_argument("--vref", type=float, default=0.8, help="target VOUT, V")
    down.add_argument("--vin", type=float, help="VIN, V (default: the release output's high level)")

    pulse = modes.add_parser("pulses", help="load drops from 20 mA that return")
    pulse.add_argument("file", help="wrdata record")
    pulse.add_argument("--pulse", type=float, nargs=2, action="append", required=True, metavar=("FALL", "RISE"),
                       help="start of a falling load edge and of its return, s (repeat for each drop)")

    frozen = modes.add_parser("freeze", help="load step from 20 to 0.5 mA with the code frozen")
    frozen.add_argument("file", help="wrdata record")
    frozen.add_argument("--edge", type=float, required=True, help="start of the load edge, s")
    frozen.add_argument("--end", type=float, help="end of the record used, s (default: last row)")

    test = modes.add_parser("forced", help="code forced in test mode with VOUT held")
    test.add_argument("file", help="wrdata record")
    test.add_argument("--case", type=float, nargs=2, action="append", required=True, metavar=("START", "STOP"),
                      help="window of one case for the array current, s (repeat for each case)")
    test.add_argument("--exit", type=float, required=True, help="fall of TEST_MODE, s")
    test.add_argument("--end", type=float, help="end of the record used, s (default: last row)")

    rise = modes.add_parser("startup", help="start-up from a VIN ramp")
    rise.add_argument("file", help="wrdata record")
    rise.add_argument("--start", type=float, help="start of the VIN ramp, s (default: first row)")
    rise.add_argument("--end", type=float, help="end of the record used, s (default: last row)")
    rise.add_argument("--tolerance", type=float, default=0.02, help="band as a fraction of final VOUT")
    return parser.parse_args(argv)


def measure(arguments):
    columns = {
        "up": ("vout", "impa", "code", "release"),
        "down": ("vout", "release", "iarray"),
        "pulses": ("vout",),
        "freeze": ("vout", "code"),
        "forced": ("iarray", "code"),
        "startup": ("vout",),
    }
    record = read_wrdata(arguments.file, columns[arguments.mode])
    t = record["time"]
    if arguments.mode == "pulses":
        return load_pulses(record, arguments.pulse)
    end = t[-1] if arguments.end is None else arguments.end

    if arguments.mode == "up":
        return (step_up(record, arguments.edge, end, arguments.vref)
                + rise_release_edges(record, arguments.edge, end))
    if arguments.mode == "down":
        return step_down(record, arguments.edge, end, arguments.vref, arguments.vin)
    if arguments.mode == "freeze":
        return freeze(record, arguments.edge, end)
    if arguments.mode == "forced":
        return forced(record, arguments.case, arguments.exit, end)
    start = t[0] if arguments.start is None else arguments.start
    return startup(record, start, end, arguments.tolerance)


def main(argv=None):
    arguments = parse(argv)
    try:
        figures = measure(arguments)
    except MeasureError as error:
        print(f"step.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.5g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
