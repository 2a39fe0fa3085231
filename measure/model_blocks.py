import argparse
import os
import subprocess
import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.model import write_parameters
from measure.spice_deck import ROOT, DeckError, run_deck

BLOCKS = ROOT / "model" / "blocks"
CONTROLLER_BENCH = ROOT / "scripts" / "ctrl_bench.sh"

NAMES = (
    "fine_unit_high",
    "fine_unit_low",
    "coarse_unit_high",
    "coarse_unit_low",
    "array_time",
    "cmp_hi_offset",
    "cmp_lo_offset",
    "cmp_i_offset",
    "cmp_delay",
    "fvf_crossover_light",
    "fvf_margin_light",
    "fvf_crossover_heavy",
    "fvf_margin_heavy",
    "fvf_heavy_load",
    "ea_crossover",
    "ea_margin",
    "ea_gain_db",
    "sense_ratio",
    "threshold_high",
    "threshold_low",
    "sense_crossover",
    "release_current",
    "release_delay",
    "vout_light",
    "pass_light",
    "vg1_light",
    "droop_trip",
    "droop_hysteresis",
    "droop_delay",
    "droop_interval",
    "droop_letgo",
    *(f"fvf_line_{quantity}_{load}" for load in (1, 2, 4, 7, 10, 14, 17, 20) for quantity in ("droop", "pass")),
)


def measure_blocks(environment=None, blocks=BLOCKS):
    """Runs every block deck at the corner signoff set and returns the model's parameters by name."""
    decks = sorted(Path(blocks).glob("*.sp"))
    if not decks:
        raise DeckError(f"no decks in {blocks}")

    # each name from exactly one deck
    found = {}
    owner = {}
    for deck in decks:
        values = run_deck(deck, environment)
        for name in NAMES:
            if name not in values:
                continue
            if name in found:
                raise DeckError(f"{name} printed by both {owner[name]} and {deck.name}")
            found[name] = values[name]
            owner[name] = deck.name

    missing = [name for name in NAMES if name not in found]
    if missing:
        raise DeckError(f"no value for {', '.join(missing)}")
    return {name: found[name] for name in NAMES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs for the real-number model at the corner signoff set.")
    parser.add_argument("--blocks", type=Path, default=BLOCKS, help="folder of block decks")
    parser.add_argument("--controller-bench", action="store_true",
                        help="then run the controller's bench around the model with these parameters")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        values = measure_blocks(blocks=arguments.blocks)
    except KeyError:
        print("model_blocks.py: SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    except DeckError as error:
        print(f"model_blocks.py: {error}", file=sys.stderr)
        return 1

    parameters = folder / "blocks.txt"
    write_parameters(values, parameters)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    # controller bench on the same parameters
    if arguments.controller_bench:
        finished = subprocess.run(["sh", str(CONTROLLER_BENCH), str(parameters)], check=False)
        if finished.returncode != 0:
            print(f"model_blocks.py: the controller bench exited with {finished.returncode}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
