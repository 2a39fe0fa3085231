import argparse
import os
import subprocess
import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model_blocks, spice_deck, step
from measure.model import compile_model, run_model, write_load, write_parameters
from measure.waveform import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STEP_DECK = ROOT / "bench" / "step_up.sp"

# the load of bench/step_up.sp
STEP_EDGE = 1.045e-6
STEP_END = 5e-6
STEP_LOAD = [(0.0, 0.5e-3), (STEP_EDGE, 0.5e-3), (STEP_EDGE + 10e-9, 20e-3)]
VOUT_TARGET = 0.8


def step_figures(record):
    end = record["time"][-1]
    return dict(step.step_up(record, STEP_EDGE, end, VOUT_TARGET))


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs, the real-number model and the transistor step_up")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vin = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench.py: no usable SIGNOFF_DIR or SIGNOFF_VDD ({error})", file=sys.stderr)
        return 1

    try:
        # block runs
        parameters = model_blocks.measure_blocks()
        write_parameters(parameters, folder / "parameters.txt")

        # transistor step
        spice_deck.run_deck(STEP_DECK)
        transistor = step_figures(read_wrdata(folder / "step_up.txt", ("vout", "impa", "code")))

        # model on the same step
        write_load(STEP_LOAD, folder / "step_load.txt")
        image = compile_model(folder)
        model = step_figures(run_model(image, folder / "parameters.txt", folder / "step_load.txt", vin, STEP_END,
                                       folder / "model_step.txt"))
    except (MeasureError, spice_deck.DeckError, subprocess.TimeoutExpired) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name in ("undershoot_mv", "settle_us", "mpa_set_ma"):
        print(f"transistor_{name} = {transistor[name]:.5g}")
        print(f"model_{name} = {model[name]:.5g}")
    print(f"undershoot_err_mv = {abs(model['undershoot_mv'] - transistor['undershoot_mv']):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
