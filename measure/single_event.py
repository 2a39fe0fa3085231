import argparse
import os
import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.spice_deck import ROOT, DeckError, header_parameters, run_deck
from measure.waveform import MeasureError, code_changes, crossing_times, read_wrdata, settle_time, window_max, \
    window_mean, window_min


US = 1e-6
MV = 1e-3

SEARCH_DECK = ROOT / "bench" / "search.sp"
PULSE_DECK = ROOT / "bench" / "single_event.sp"
RECORD = "single_event.txt"

# pulse times, which the driver passes to the deck as first and gap
FIRST = 1.01 * US
GAP = 2.5 * US

VREF = 0.8
SETTLE_BAND = 8 * MV
HOLD_SPAN = 0.5 * US
LOWEST_VIN = 1.08
NAMES = ("on", "off")


def held_code(t, code, t0, t1):
    """Largest code held in [t0, t1], to the nearest unit."""
    return int(round(window_max(t, code, t0, t1)))


def release_edges(t, release, t0, t1):
    # The release output swings from VSS to VIN, and half the lowest VIN lies below half of any VIN.
    return len(crossing_times(t, release, LOWEST_VIN / 2, "rising", t0, t1))


def start_figures(t, record, first):
    """Release edges, code changes and the drift of VOUT's mean over the HOLD_SPAN before the first pulse."""
    start = first - HOLD_SPAN
    middle = first - HOLD_SPAN / 2
    drift = window_mean(t, record["vout"], middle, first) - window_mean(t, record["vout"], start, middle)
    return [
        ("start_release_edges", release_edges(t, record["release"], start, first)),
        ("start_code_changes", len(code_changes(t, record["code"], start, first))),
        ("start_drift_mv", drift / MV),
    ]


def pulse_figures(record, pulses, window, vref=VREF):
    """Figures of each pulse in its window, then the worst of them.

    The first pulse turns MPA on and the second cuts it off. Each window runs from its pulse for window seconds,
    and the next pulse may not start before it ends. VOUT's settled value is its mean over the HOLD_SPAN before
    the first pulse, and VOUT must be back within SETTLE_BAND of it when each window ends. The code before the
    pulses is the largest held over the same span, and each window's code the largest held over its last
    HOLD_SPAN.
    """
    t = record["time"]
    if len(pulses) != len(NAMES):
        raise MeasureError(f"{len(pulses)} pulses given, one turning MPA on and one cutting it off needed")
    if not window > HOLD_SPAN:
        raise MeasureError(f"window {window / US:.4g} us is not longer than {HOLD_SPAN / US:.4g} us")
    # pulse times given to the deck and read back may differ by a rounding
    for earlier, later in zip(pulses, pulses[1:]):
        if later - earlier < window * (1 - 1e-9):
            raise MeasureError(f"pulse at {later / US:.4g} us comes within the window of the one at "
                               f"{earlier / US:.4g} us")

    before = held_code(t, record["code"], pulses[0] - HOLD_SPAN, pulses[0])
    settled = window_mean(t, record["vout"], pulses[0] - HOLD_SPAN, pulses[0])
    figures = start_figures(t, record, pulses[0])
    excursions, settles, changes = [], [], []
    for name, pulse in zip(NAMES, pulses):
        end = pulse + window
        excursion = max(window_max(t, record["vout"], pulse, end) - vref,
                        vref - window_min(t, record["vout"], pulse, end))
        settle = settle_time(t, record["vout"], pulse, SETTLE_BAND, end, final=settled)
        change = held_code(t, record["code"], end - HOLD_SPAN, end) - before
        excursions.append(excursion)
        settles.append(settle)
        changes.append(change)
        figures += [
            (f"{name}_excursion_mv", excursion / MV),
            (f"{name}_settle_us", settle / US),
            (f"{name}_code_change", change),
            (f"{name}_release_edges", release_edges(t, record["release"], pulse, end)),
        ]
    figures += [
        ("code_before", before),
        ("excursion_mv", max(excursions) / MV),
        ("settle_us", max(settles) / US),
        ("code_change_units", max(abs(change) for change in changes)),
    ]
    return figures


def measure(path, pulses, window):
    record = read_wrdata(path, ("vout", "code", "release"))
    return pulse_figures(record, pulses, window)


def run(environment=None):
    """Code search, then the pulses from the searched code, in $SIGNOFF_DIR at the header's corner and load."""
    environment = dict(os.environ if environment is None else environment)
    if not environment.get("SIGNOFF_HEADER") or not environment.get("SIGNOFF_DIR"):
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_DIR must be set")
    parameters = header_parameters(environment["SIGNOFF_HEADER"])

    searched = run_deck(SEARCH_DECK, environment, parameters=parameters)
    if "searched_units" not in searched:
        raise DeckError(f"{SEARCH_DECK.name} printed no searched_units")
    units = int(round(searched["searched_units"]))

    run_deck(PULSE_DECK, environment, parameters={**parameters, "units": units, "first": FIRST, "gap": GAP})
    figures = measure(Path(environment["SIGNOFF_DIR"]) / RECORD, (FIRST, FIRST + GAP), GAP)
    return [("searched_units", units)] + figures


def parse(argv):
    parser = argparse.ArgumentParser(prog="single_event.py", description="Single-event pulses at the pass gate.")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("run", help="code search and pulse run at the signoff header's corner, as a command bench")
    record = modes.add_parser("measure", help="figures of a pulse run's record")
    record.add_argument("file", help="wrdata record")
    record.add_argument("--pulse", type=float, action="append", required=True,
                        help="start of a pulse, s: first the one that turns MPA on, then the one that cuts it off")
    record.add_argument("--window", type=float, required=True, help="length of each pulse's window, s")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        if arguments.mode == "run":
            figures = run()
        else:
            figures = measure(arguments.file, arguments.pulse, arguments.window)
    except (MeasureError, DeckError) as error:
        print(f"single_event.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.5g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
