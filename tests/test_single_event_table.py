import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import single_event_table  # noqa: E402

FIGURES = {
    "searched_units": 36, "start_release_edges": 0, "start_code_changes": 0, "start_drift_mv": 0.62,
    "on_excursion_mv": 120.2, "on_settle_us": 0.095, "on_code_change": 0, "on_release_edges": 1,
    "off_excursion_mv": 90.1, "off_settle_us": 0.076, "off_code_change": 0, "off_release_edges": 1,
    "code_change_units": 0,
}


def write_run(folder, figures, wall=283, extra=""):
    log = folder / "spec" / "single_event" / "tt_charge_1e-12_iload_0.02" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()) + extra)
    if wall is not None:
        (folder.parent / f"{folder.name}.time").write_text(f"{wall}\n")
        (folder.parent / f"{folder.name}.commit").write_text("abc1234\n")
    return folder


def cells_of(folder):
    return single_event_table.row("tt", 0.02, 1e-12, folder)


def test_row_of_a_passing_run(tmp_path):
    cells = cells_of(write_run(tmp_path / "tt_0.02_1e-12", FIGURES))
    assert cells == ["``single_event --corner tt --at iload=0.02 --at charge=1e-12`` at abc1234", "36", "0.62", "120.2 / 90.1",
                     "0.095 / 0.076", "+0 / +0", "1 / 1", "283", "pass"]


@pytest.mark.parametrize("changes, result", [
    ({"on_excursion_mv": 180.5}, "fails excursion"),
    ({"off_excursion_mv": 180.5}, "fails excursion"),
    ({"on_settle_us": 2.1}, "fails settling"),
    ({"off_settle_us": 2.1}, "fails settling"),
    ({"off_code_change": -2, "code_change_units": 2}, "fails code"),
    ({"on_excursion_mv": 200, "off_settle_us": 2.1, "code_change_units": 1}, "fails excursion, settling, code"),
    ({"start_release_edges": 1}, "pass, start disturbed"),
])
def test_row_verdicts(tmp_path, changes, result):
    cells = cells_of(write_run(tmp_path / "tt_0.02_1e-12", {**FIGURES, **changes}))
    assert cells[-1] == result


def test_row_without_figures_names_the_error(tmp_path):
    figures = {name: value for name, value in FIGURES.items() if not name.startswith("off_")}
    folder = write_run(tmp_path / "tt_0.02_1e-12", figures, wall=None,
                       extra="single_event.py: still -12 mV from the settled value 0.797 at 6.01 us\n")
    cells = cells_of(folder)
    assert cells[-1] == "no figures: single_event.py: still -12 mV from the settled value 0.797 at 6.01 us"
    assert cells[1:-1] == [""] * 7
    assert cells[0].endswith(" at unknown")


def test_row_of_a_missing_run(tmp_path):
    cells = cells_of(tmp_path / "none")
    assert cells[-1].startswith("no figures: 0 command logs in")


def test_row_with_a_garbled_figure(tmp_path):
    cells = cells_of(write_run(tmp_path / "tt_0.02_1e-12", {**FIGURES, "on_settle_us": "0.09x"}))
    assert cells[-1].startswith("no figures: on_settle_us is not a number")


def test_table_lists_runs_in_order(tmp_path):
    first = write_run(tmp_path / "a", FIGURES)
    second = tmp_path / "b"
    text = single_event_table.table([("tt", 0.02, 1e-12, first), ("slow_hot", 5e-4, 1e-13, second)])
    assert "charge=1e-12`` at abc1234" in text
    assert text.index("--corner tt --at iload=0.02 --at charge=1e-12") < text.index(
        "--corner slow_hot --at iload=0.0005 --at charge=1e-13")


def test_bad_run_argument():
    with pytest.raises(SystemExit):
        single_event_table.main(["tt:0.02:folder", "--output", "/dev/null"])
