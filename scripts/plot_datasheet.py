import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import MeasureError, read_wrdata  # noqa: E402

SIZE = (6.4, 5.6)
DPI = 100


def finish(figure, axes, title, output):
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_comparison(transistor, model, title, output):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=SIZE)
    for record, label in ((transistor, "extracted transistors"), (model, "real-number model")):
        t = record["time"] * 1e6
        axes[0].plot(t, record["vout"] * 1e3, linewidth=0.8, label=label)
        axes[1].plot(t, record["impa"] * 1e3, linewidth=0.8)
        axes[2].step(t, record["code"], where="post", linewidth=0.8)
    axes[0].set_ylabel("VOUT (mV)")
    axes[0].legend(fontsize=8)
    axes[1].set_ylabel("MPA (mA)")
    axes[2].set_ylabel("code (units)")
    axes[2].set_xlabel("time (us)")
    finish(figure, axes, title, output)


def plot_loop(light, heavy, title, output):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for record, label in ((light, "0.5 mA"), (heavy, "20 mA")):
        axes[0].semilogx(record["frequency"], record["gain_db"], linewidth=0.8, label=label)
        axes[1].semilogx(record["frequency"], record["gain_phase"], linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].legend(fontsize=8)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    finish(figure, axes, title, output)


def plot_rejection(records, title, output):
    figure, axes = plt.subplots(1, 1, figsize=(6.4, 4.0))
    for label, record in records:
        axes.semilogx(record["frequency"], record["rejection"], linewidth=0.8, label=label)
    axes.set_ylabel("PSR (dB)")
    axes.set_xlabel("frequency (Hz)")
    axes.legend(fontsize=8)
    finish(figure, [axes], title, output)


def labelled(texts):
    pairs = [text.split("=", 1) for text in texts]
    if any(len(pair) != 2 for pair in pairs):
        raise MeasureError("records are given as LABEL=RECORD")
    return pairs


def plot_array(records, title, output):
    figure, axes = plt.subplots(1, 1, figsize=(6.4, 4.0))
    for label, record in records:
        axes.plot(record["units"], record["current"] * 1e3, marker=".", linewidth=0.8, label=label)
    axes.set_ylabel("array current (mA)")
    axes.set_xlabel("code (fine units)")
    axes.legend(fontsize=8)
    finish(figure, [axes], title, output)


def plot_record(record, title, output):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=SIZE)
    t = record["time"] * 1e3
    axes[0].plot(t, record["vout"] * 1e3, linewidth=0.6)
    axes[0].set_ylabel("VOUT (mV)")
    axes[1].plot(t, record["impa"] * 1e3, linewidth=0.6)
    axes[1].set_ylabel("MPA (mA)")
    axes[2].step(t, record["code"], where="post", linewidth=0.8)
    axes[2].set_ylabel("code (units)")
    axes[2].set_xlabel("time (ms)")
    finish(figure, axes, title, output)


def read_array(path):
    """An array record has a header 'units current' and no time column."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != ["units", "current"]:
        raise MeasureError(f"{path}: header is not 'units current'")
    try:
        rows = [(float(units), float(current)) for units, current in lines[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a line is not two numbers") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two codes")
    return {"units": np.array([row[0] for row in rows]), "current": np.array([row[1] for row in rows])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from the runs' records")
    parser.add_argument("--title", required=True)
    commands = parser.add_subparsers(dest="command", required=True)
    comparison = commands.add_parser("comparison", help="model and extracted transistors on one load step")
    comparison.add_argument("transistor")
    comparison.add_argument("model")
    loop = commands.add_parser("loop", help="FVF loop gain and phase at two loads")
    loop.add_argument("light")
    loop.add_argument("heavy")
    array = commands.add_parser("array", help="array current against code, LABEL=RECORD for each")
    array.add_argument("records", nargs="+")
    record = commands.add_parser("record", help="a long record of the model")
    record.add_argument("record")
    rejection = commands.add_parser("psr", help="supply rejection against frequency, LABEL=RECORD for each")
    rejection.add_argument("records", nargs="+")
    for command in (comparison, loop, array, record, rejection):
        command.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "comparison":
            columns = ("vout", "impa", "code")
            plot_comparison(read_wrdata(arguments.transistor, columns), read_wrdata(arguments.model, columns),
                            arguments.title, arguments.output)
        elif arguments.command == "loop":
            columns = ("frequency", "gain_db", "gain_phase")
            plot_loop(read_wrdata(arguments.light, columns, scale="frequency"),
                      read_wrdata(arguments.heavy, columns, scale="frequency"), arguments.title, arguments.output)
        elif arguments.command == "array":
            pairs = labelled(arguments.records)
            plot_array([(label, read_array(path)) for label, path in pairs], arguments.title, arguments.output)
        elif arguments.command == "psr":
            pairs = labelled(arguments.records)
            plot_rejection([(label, read_wrdata(path, ("frequency", "rejection"), scale="frequency"))
                            for label, path in pairs], arguments.title, arguments.output)
        else:
            plot_record(read_wrdata(arguments.record, ("vout", "impa", "code")), arguments.title, arguments.output)
    except MeasureError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
