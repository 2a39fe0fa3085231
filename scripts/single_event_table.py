import argparse
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXCURSION_LIMIT_MV = 180
SETTLE_LIMIT_US = 2
COLUMNS = ["on_excursion_mv", "off_excursion_mv", "on_settle_us", "off_settle_us", "on_code_change",
           "off_code_change", "on_release_edges", "off_release_edges"]
EXTRA = ["searched_units", "code_change_units", "start_drift_mv", "start_release_edges", "start_code_changes"]


def parse_run(text):
    try:
        corner, load, charge, folder = text.split(":", 3)
        return corner, float(load), float(charge), Path(folder)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER:LOAD:CHARGE:FOLDER") from None


def read_figures(folder):
    """Figures that the bench printed in its command log, or the reason there are none."""
    logs = sorted(folder.glob("spec/single_event/*/command.log"))
    if len(logs) != 1:
        return None, f"{len(logs)} command logs in {folder}"
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"{match.group(1)} is not a number in {logs[0]}"
    missing = [name for name in COLUMNS + EXTRA if name not in figures]
    if missing:
        errors = [line.strip() for line in logs[0].read_text(errors="replace").splitlines()
                  if line.startswith("single_event.py:")]
        return None, errors[-1] if errors else f"no {missing[0]} in {logs[0]}"
    return figures, None


def read_wall_time(folder):
    path = folder.parent / f"{folder.name}.time"
    try:
        return float(path.read_text().split()[0])
    except (OSError, ValueError, IndexError):
        return None


def read_commit(folder):
    path = folder.parent / f"{folder.name}.commit"
    try:
        return path.read_text().split()[0]
    except (OSError, IndexError):
        return "unknown"


def verdict(figures):
    misses = []
    worst_excursion = max(figures["on_excursion_mv"], figures["off_excursion_mv"])
    worst_settle = max(figures["on_settle_us"], figures["off_settle_us"])
    if worst_excursion > EXCURSION_LIMIT_MV:
        misses.append("excursion")
    if worst_settle > SETTLE_LIMIT_US:
        misses.append("settling")
    if figures["code_change_units"] != 0:
        misses.append("code")
    result = "pass" if not misses else "fails " + ", ".join(misses)
    if figures["start_release_edges"] or figures["start_code_changes"]:
        result += ", start disturbed"
    return result


def row(corner, load, charge, folder):
    figures, error = read_figures(folder)
    wall = read_wall_time(folder)
    run = f"``single_event --corner {corner} --at iload={load:g} --at charge={charge:g}`` at {read_commit(folder)}"
    wall_text = "" if wall is None else f"{wall:.0f}"
    if figures is None:
        return [run, "", "", "", "", "", "", wall_text, f"no figures: {error}"]
    return [
        run,
        f"{figures['searched_units']:.0f}",
        f"{figures['start_drift_mv']:.2f}",
        f"{figures['on_excursion_mv']:.1f} / {figures['off_excursion_mv']:.1f}",
        f"{figures['on_settle_us']:.3f} / {figures['off_settle_us']:.3f}",
        f"{figures['on_code_change']:+.0f} / {figures['off_code_change']:+.0f}",
        f"{figures['on_release_edges']:.0f} / {figures['off_release_edges']:.0f}",
        wall_text,
        verdict(figures),
    ]


def table(runs):
    header = ["Run", "Searched code", "Start drift (mV)", "Excursion (mV)", "Settling (us)", "Code change", "Releases", "Wall (s)",
              "Result"]
    lines = [
        "Single-event pulses",
        "===================",
        "",
        "This file is written by scripts/single_event_table.py (make single-event) from runs of the single_event",
        "bench of ``signoff/wavdrop.toml`` at the commit that each row names, with the power stage extracted and the",
        "other blocks as schematics. Each run searches the code at its load by operating points, starts from that",
        "code loaded by FORCE, and injects a double-exponential current of the given charge into the pass gate,",
        "about 10 ps rising and 200 ps falling, first pulling it down (MPA on) and 2.5 us later pulling it up (MPA",
        "off).",
        "",
        "Each pair of figures gives the first pulse, then the second. The excursion is VOUT's largest distance",
        "from 0.800 V in the 2.5 us after the pulse. The settling time runs until VOUT stays within 8 mV of its",
        "mean over the 0.5 us before the first pulse. The code change is the largest code held over the last",
        "0.5 us of the window less the largest held before the first pulse. The releases count the release's",
        "rising edges in the window. The start drift is VOUT's mean over the 0.25 us before the first pulse less",
        "its mean over the 0.25 us before that. The rows ask for at most 180 mV, at most 2 us and no code change.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [header] + [row(*run) for run in runs]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the single-event runs for doc/single_event.rst.")
    parser.add_argument("runs", nargs="+", type=parse_run, help="CORNER:LOAD:CHARGE:FOLDER of each run, in order")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    arguments.output.write_text(table(arguments.runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
