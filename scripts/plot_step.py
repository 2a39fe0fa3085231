import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import MeasureError, read_wrdata


def plot(record, title, output):
    t = record["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))

    axes[0].plot(t, record["vout"] * 1e3, linewidth=0.8)
    axes[0].set_ylabel("VOUT (mV)")
    axes[1].plot(t, record["impa"] * 1e3, linewidth=0.8)
    axes[1].set_ylabel("MPA (mA)")
    axes[2].step(t, record["code"], where="post", linewidth=0.8)
    axes[2].set_ylabel("code (units)")
    axes[2].set_xlabel("time (us)")

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a load-step record of step_up.")
    parser.add_argument("record", help="wrdata record with vout, impa and code")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="step_up, schematic")
    arguments = parser.parse_args(argv)
    try:
        record = read_wrdata(arguments.record, ("vout", "impa", "code"))
    except MeasureError as error:
        print(f"plot_step.py: {error}", file=sys.stderr)
        return 1
    plot(record, arguments.title, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
