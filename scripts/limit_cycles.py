import argparse
import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.model import compile_model, run_model, write_load  # noqa: E402
from measure.waveform import MeasureError, code_changes, window_max, window_min, window_peak_to_peak  # noqa: E402

MA = 1e-3
LIGHT_LOADS = [0.5e-3 + 0.25e-3 * k for k in range(13)]
HEAVY_LOAD = 20e-3
RECORD_LENGTH = 1e-3
SETTLING = 0.1e-3
RECORD_INTERVAL = 10e-9


def parse_corner(text):
    try:
        name, vin, parameters = text.split(":", 2)
        return name, float(vin), Path(parameters)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:VIN:PARAMETERS") from None


def analyse(record, load):
    t, code = record["time"], record["code"]
    end = t[-1]
    if end < RECORD_LENGTH * 0.999:
        raise MeasureError(f"record at {load / MA:g} mA ends at {end:g} s")
    return {
        "changes": len(code_changes(t, code, SETTLING, end)),
        "code_low": int(window_min(t, code, SETTLING, end)),
        "code_high": int(window_max(t, code, SETTLING, end)),
        "pass_low_ma": window_min(t, record["impa"], SETTLING, end) / MA,
        "pass_high_ma": window_max(t, record["impa"], SETTLING, end) / MA,
        "ripple_mv": window_peak_to_peak(t, record["vout"], SETTLING, end) * 1e3,
    }


def one_record(image, corner, vin, parameters, load, folder):
    stem = f"{corner}_{load * 1e6:.0f}ua"
    write_load([(0.0, load)], folder / f"{stem}.load")
    record = run_model(image, parameters, folder / f"{stem}.load", vin, RECORD_LENGTH, folder / f"{stem}.txt",
                       interval=RECORD_INTERVAL, timeout=3600)
    return corner, load, analyse(record, load)


def table(results, runs):
    lines = [
        "Limit-cycle records",
        "===================",
        "",
        "This file is written by scripts/limit_cycles.py (make limit-cycles). Each record is 1 ms of the real-number",
        "model at a constant load, with the parameters of the block runs " + runs + ".",
        f"The model starts settled at the load with the code at 0, and the counts below start {SETTLING * 1e6:.0f} us later.",
        "A record with any code change after that point is a limit cycle and is marked as a failure.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Load (mA)",
        "     - Code changes",
        "     - Code (units)",
        "     - MPA (mA)",
        "     - VOUT ripple (mV)",
        "     - Result",
    ]
    for (corner, load), figures in results:
        code = (f"{figures['code_low']}" if figures["code_low"] == figures["code_high"]
                else f"{figures['code_low']} to {figures['code_high']}")
        lines += [
            f"   * - {corner}",
            f"     - {load / MA:.2f}",
            f"     - {figures['changes']}",
            f"     - {code}",
            f"     - {figures['pass_low_ma']:.2f} to {figures['pass_high_ma']:.2f}",
            f"     - {figures['ripple_mv']:.2f}",
            f"     - {'pass' if figures['changes'] == 0 else 'limit cycle'}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="long light-load records of the real-number model")
    parser.add_argument("corners", nargs="+", type=parse_corner, help="NAME:VIN:PARAMETERS for each corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for the records")
    parser.add_argument("--table", type=Path, required=True, help="reStructuredText table to write")
    parser.add_argument("--runs", required=True, help="words naming the block runs, for the table's text")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        image = compile_model(arguments.out)
        for _, _, parameters in arguments.corners:
            if not parameters.is_file():
                raise MeasureError(f"{parameters}: no such parameter file")
        work = [(corner, vin, parameters, load) for corner, vin, parameters in arguments.corners
                for load in [*LIGHT_LOADS, HEAVY_LOAD]]
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            done = list(pool.map(lambda item: one_record(image, *item, arguments.out), work))
    except MeasureError as error:
        print(f"limit_cycles.py: {error}", file=sys.stderr)
        return 1

    results = [((corner, load), figures) for corner, load, figures in done]
    arguments.table.write_text(table(results, arguments.runs))
    failures = sum(figures["changes"] > 0 for _, figures in results)
    print(f"records = {len(results)}")
    print(f"limit_cycles = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
