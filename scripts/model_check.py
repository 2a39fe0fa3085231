import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.model import compile_model, run_model, write_load  # noqa: E402
from measure.model_bench import STEP_EDGE, STEP_END, STEP_LOAD  # noqa: E402
from measure.step import MV, PEAK_SPAN, SETTLE_BAND, US, pre_edge_window  # noqa: E402
from measure.waveform import (  # noqa: E402
    MeasureError,
    NotSettled,
    read_wrdata,
    settle_time,
    window_max,
    window_mean,
    window_min,
)


# the load of bench/step_down.sp
DOWN_EDGE = 3e-6
DOWN_END = 5e-6
DOWN_LOAD = [(0.0, 0.5e-3), (50e-9, 0.5e-3), (60e-9, 20e-3), (DOWN_EDGE, 20e-3), (DOWN_EDGE + 10e-9, 0.5e-3)]

FIGURES = ("undershoot_mv", "up_settle_us", "overshoot_mv", "down_settle_us")


def parse_corner(text):
    try:
        name, vin, parameters, up, down = text.split(":", 4)
        return name, float(vin), Path(parameters), Path(up), Path(down)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:VIN:PARAMETERS:STEP_UP:STEP_DOWN") from None


def settling(t, vout, edge, end):
    """Settling time after edge in us, or None where VOUT is still outside the band at the end."""
    try:
        return settle_time(t, vout, edge, SETTLE_BAND, end) / US
    except NotSettled:
        return None


def record_end(t, stop):
    """The record's last time, which the model's sampling leaves up to a sample short of stop."""
    if t[-1] < stop - 1e-9:
        raise MeasureError(f"record ends at {t[-1] / US:.6g} us, before {stop / US:.6g} us")
    return t[-1]


def up_figures(record):
    t, vout = record["time"], record["vout"]
    end = record_end(t, STEP_END)
    before = window_mean(t, vout, *pre_edge_window(STEP_EDGE))
    return {
        "undershoot_mv": (before - window_min(t, vout, STEP_EDGE, STEP_EDGE + PEAK_SPAN)) / MV,
        "up_settle_us": settling(t, vout, STEP_EDGE, end),
    }


def down_figures(record):
    t, vout = record["time"], record["vout"]
    end = record_end(t, DOWN_END)
    before = window_mean(t, vout, *pre_edge_window(DOWN_EDGE))
    return {
        "overshoot_mv": (window_max(t, vout, DOWN_EDGE, DOWN_EDGE + PEAK_SPAN) - before) / MV,
        "down_settle_us": settling(t, vout, DOWN_EDGE, end),
    }


def one_corner(image, corner, vin, parameters, up, down, folder):
    if not parameters.is_file():
        raise MeasureError(f"{parameters}: no such parameter file")
    transistor = {**up_figures(read_wrdata(up, ("vout",))), **down_figures(read_wrdata(down, ("vout",)))}

    write_load(STEP_LOAD, folder / f"{corner}_up.load")
    write_load(DOWN_LOAD, folder / f"{corner}_down.load")
    model_up = run_model(image, parameters, folder / f"{corner}_up.load", vin, STEP_END, folder / f"{corner}_up.txt")
    model_down = run_model(image, parameters, folder / f"{corner}_down.load", vin, DOWN_END,
                           folder / f"{corner}_down.txt")
    model = {**up_figures(model_up), **down_figures(model_down)}
    return transistor, model


def cell(name, value):
    if value is None:
        return "not settled"
    return f"{value:.1f}" if name.endswith("_mv") else f"{value:.2f}"


def table(results, runs):
    lines = [
        "Model check",
        "===========",
        "",
        "This file is written by scripts/model_check.py (make model-check). It sets the real-number model beside the",
        "transistors on the loads of step_up (0.5 to 20 mA) and step_down (20 to 0.5 mA) at each corner. The model",
        "takes its parameters from the block runs at the same corner. " + runs,
        f"Settling is the time after the edge until VOUT stays within {SETTLE_BAND / MV:.0f} mV of its final value.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Undershoot, transistors (mV)",
        "     - Undershoot, model (mV)",
        "     - Settling up, transistors (us)",
        "     - Settling up, model (us)",
        "     - Overshoot, transistors (mV)",
        "     - Overshoot, model (mV)",
        "     - Settling down, transistors (us)",
        "     - Settling down, model (us)",
    ]
    for corner, transistor, model in results:
        lines.append(f"   * - {corner}")
        for name in FIGURES:
            lines += [f"     - {cell(name, transistor[name])}", f"     - {cell(name, model[name])}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the real-number model beside the transistors on both load steps")
    parser.add_argument("corners", nargs="+", type=parse_corner,
                        help="NAME:VIN:PARAMETERS:STEP_UP:STEP_DOWN for each corner, the last two transistor records")
    parser.add_argument("--out", type=Path, required=True, help="folder for the model's records")
    parser.add_argument("--table", type=Path, required=True, help="reStructuredText table to write")
    parser.add_argument("--runs", required=True, help="sentence naming the runs that made the records")
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        image = compile_model(arguments.out)
        results = []
        for corner, vin, parameters, up, down in arguments.corners:
            transistor, model = one_corner(image, corner, vin, parameters, up, down, arguments.out)
            results.append((corner, transistor, model))
    except MeasureError as error:
        print(f"model_check.py: {error}", file=sys.stderr)
        return 1

    arguments.table.write_text(table(results, arguments.runs))
    for corner, transistor, model in results:
        for name in FIGURES:
            print(f"{corner} {name} transistor = {cell(name, transistor[name])} model = {cell(name, model[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
