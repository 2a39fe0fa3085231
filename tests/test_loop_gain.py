import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice_deck import DeckError, run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOOP = CASES / "two_pole_loop.sp"


@pytest.fixture
def environment(tmp_path):
    return {
        "PATH": "/usr/local/bin:/usr/bin:/bin",
        "HOME": str(tmp_path),
        "SIGNOFF_HEADER": str(CASES / "spice_header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "spice_cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
    }


def variant(tmp_path, old, new):
    text = LOOP.read_text()
    assert old in text
    deck = tmp_path / "two_pole_variant.sp"
    deck.write_text(text.replace(old, new))
    return deck


def analytic_margin(loop_gain, first_pole, second_pole):
    def magnitude(frequency):
        return loop_gain / math.hypot(1, frequency / first_pole) / math.hypot(1, frequency / second_pole)

    low, high = first_pole, 100 * second_pole
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    phase = math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))
    return 180 - phase, crossing


def test_two_pole_margin_known_answer(environment):
    values = run_deck(LOOP, environment)

    # A gm R2 Rl / (Rs + Rl) = 100, poles at 1 MHz (R2 C2) and 20 MHz ((Rs || Rl) Cl)
    margin, crossing = analytic_margin(100, 1e6, 20e6)
    assert values["loop_pm_deg"] == pytest.approx(margin, abs=1)
    assert values["loop_crossover_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)


def test_second_pole_doubled_moves_margin(environment, tmp_path):
    deck = variant(tmp_path, "cl=7.95775p", "cl=15.9155p")
    values = run_deck(deck, environment)

    margin, _ = analytic_margin(100, 1e6, 10e6)
    assert values["loop_pm_deg"] == pytest.approx(margin, abs=1)
    assert abs(values["loop_pm_deg"] - analytic_margin(100, 1e6, 20e6)[0]) > 1


def test_driver_and_load_swapped_differs(environment, tmp_path):
    deck = variant(tmp_path, "set driver = a\nset load = b", "set driver = b\nset load = a")
    values = run_deck(deck, environment)

    assert abs(values["loop_pm_deg"] - analytic_margin(100, 1e6, 20e6)[0]) > 1


def test_feedback_sign_swapped_differs(environment, tmp_path):
    deck = variant(tmp_path, "{-gain_a}", "{gain_a}")
    try:
        values = run_deck(deck, environment)
    except DeckError:
        return
    assert abs(values["loop_pm_deg"] - analytic_margin(100, 1e6, 20e6)[0]) > 1


def test_loop_without_crossing_fails(environment, tmp_path):
    deck = variant(tmp_path, "gain_a=20 ", "gain_a=0.1 ")

    with pytest.raises(DeckError):
        run_deck(deck, environment)


def test_missing_opening_fails(environment, tmp_path):
    deck = variant(tmp_path, "set opening = vopen", "set opening = vnone")

    with pytest.raises(DeckError):
        run_deck(deck, environment)
