import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model_blocks  # noqa: E402
from measure.spice_deck import (  # noqa: E402
    DeckError,
    check_output,
    header_parameters,
    link_cosim_files,
    parse_values,
    run_deck,
)

CASES = ROOT / "tests" / "cases"
SPICE_DECK = ROOT / "measure" / "spice_deck.py"
MODEL_BLOCKS = ROOT / "measure" / "model_blocks.py"


@pytest.fixture
def environment(tmp_path):
    return {
        "PATH": "/usr/local/bin:/usr/bin:/bin",
        "HOME": str(tmp_path),
        "SIGNOFF_HEADER": str(CASES / "spice_header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "spice_cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
    }


def test_divider_known_answer(environment):
    values = run_deck(CASES / "spice_divider.sp", environment)

    # 1k over 3k in parallel with 6k, from 1.2 V
    assert values["middle_voltage"] == pytest.approx(0.8, rel=1e-4)
    assert values["supply_current"] == pytest.approx(0.4e-3, rel=1e-4)


def test_run_folder_holds_deck_and_log(environment):
    run_deck(CASES / "spice_divider.sp", environment)
    folder = Path(environment["SIGNOFF_DIR"])
    text = (folder / "spice_divider.sp").read_text()
    lines = text.splitlines()

    assert lines[0].startswith("divider from vdd")
    assert lines[1] == f".include {CASES / 'spice_header.spice'}"
    assert lines[2] == f".include {CASES / 'spice_cells.spice'}"
    assert "rload middle 0 6k" in text
    assert "$ROOT" not in text
    assert "middle_voltage" in (folder / "spice_divider.log").read_text()


def test_parameters_override_the_header_and_deck(environment):
    # vdd 1.5 V in place of the header's 1.2 V
    values = run_deck(CASES / "spice_divider.sp", environment, parameters={"vdd": 1.5})
    text = (Path(environment["SIGNOFF_DIR"]) / "spice_divider.sp").read_text().splitlines()

    assert values["middle_voltage"] == pytest.approx(1.0, rel=1e-4)
    assert text[-2:] == [".param vdd=1.5", ".end"]


def test_parameters_need_a_closing_end(environment, tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("divider without its end\nvsupply supply 0 {vdd}\n")
    with pytest.raises(DeckError, match="does not close with .end"):
        run_deck(deck, environment, parameters={"vdd": 1.5})


def test_header_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n.param vdd=1.08\n.param charge=1e-13\n.PARAM iload=0.02 x=1\n")
    assert header_parameters(header) == {"vdd": "1.08", "charge": "1e-13", "iload": "0.02", "x": "1"}


@pytest.mark.parametrize("text, message", [
    (".param vdd\n", "cannot read the parameter 'vdd'"),
    (".param =1.2\n", "cannot read the parameter '=1.2'"),
])
def test_header_parameters_garbled(tmp_path, text, message):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(DeckError, match=message):
        header_parameters(header)


def test_header_parameters_missing(tmp_path):
    with pytest.raises(DeckError, match="cannot read"):
        header_parameters(tmp_path / "none.spice")


def test_transient_known_answer(environment):
    values = run_deck(CASES / "spice_rc_delay.sp", environment)

    # 63 % of a step through 1 kohm into 1 nF
    assert values["rc_time"] == pytest.approx(-math.log(0.37) * 1e-6, rel=0.01)


@pytest.mark.parametrize(
    "deck, message",
    [
        ("spice_measure_failed.sp", "measure"),
        ("spice_garbled.sp", "ngspice"),
        ("spice_no_analysis.sp", "ngspice"),
        ("spice_not_finite.sp", "not finite"),
        ("spice_printed_twice.sp", "printed twice"),
        ("spice_missing.sp", "missing"),
    ],
)
def test_bad_deck_fails(environment, deck, message):
    with pytest.raises(DeckError, match=message):
        run_deck(CASES / deck, environment)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_environment_fails(environment, name):
    del environment[name]
    with pytest.raises(DeckError, match=name):
        run_deck(CASES / "spice_divider.sp", environment)


def test_missing_header_file_fails(environment, tmp_path):
    environment["SIGNOFF_HEADER"] = str(tmp_path / "nothing.spice")
    with pytest.raises(DeckError, match="missing"):
        run_deck(CASES / "spice_divider.sp", environment)


def test_no_analysis_message():
    with pytest.raises(DeckError, match="no analysis"):
        check_output("Circuit: divider\nmiddle_voltage = 0.9\n", 0)


def test_failed_measure_line_alone_fails():
    with pytest.raises(DeckError, match="failed!"):
        check_output("No. of Data Rows : 59\n meas tran never when v(middle)=5 rise=1 failed!\n", 0)
    check_output("No. of Data Rows : 59\nmiddle_voltage = 0.9\n", 0)


def test_parse_values_in_both_orders():
    assert parse_values("a = 1\nb = -2e-3\n") == {"a": 1.0, "b": -2e-3}
    assert parse_values("b = -2e-3\na = 1\n") == {"a": 1.0, "b": -2e-3}


def test_parse_values_rejects_text():
    with pytest.raises(DeckError, match="not a number"):
        parse_values("a = 1.2.3\n")


def test_cosim_file_linked_in_lower_case(tmp_path):
    target = tmp_path / "Build" / "Ctrl_Cosim.VVP"
    target.parent.mkdir()
    target.write_text("")
    folder = tmp_path / "run"
    folder.mkdir()
    text = f'.model controller d_cosim(simulation="ivlng" sim_args=["{target}"] delay=1.5n)\n'

    linked = link_cosim_files(text, folder)

    assert 'sim_args=["./cosim0.vvp"]' in linked
    assert (folder / "cosim0.vvp").resolve() == target.resolve()
    with pytest.raises(DeckError, match="missing"):
        link_cosim_files(text.replace("Ctrl_Cosim", "absent"), folder)


def test_command_line(environment):
    result = subprocess.run(
        [sys.executable, str(SPICE_DECK), str(CASES / "spice_divider.sp")],
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0
    assert "middle_voltage = 0.8" in result.stdout

    del environment["SIGNOFF_DIR"]
    result = subprocess.run(
        [sys.executable, str(SPICE_DECK), str(CASES / "spice_divider.sp")],
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_command_line_failed_measure(environment):
    result = subprocess.run(
        [sys.executable, str(SPICE_DECK), str(CASES / "spice_measure_failed.sp")],
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert result.stdout == ""


def block_deck(path, values):
    lines = ["block figures", "vsupply supply 0 {vdd}", "rload supply 0 1k", ".control", "op"]
    lines += [f'echo "{name} = {value}"' for name, value in values.items()]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def test_model_blocks_collects_every_name(environment, tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    names = model_blocks.NAMES
    half = len(names) // 2
    block_deck(blocks / "first.sp", {name: index + 1 for index, name in enumerate(names[:half])})
    block_deck(blocks / "second.sp", {name: -(index + 1) * 1e-9 for index, name in enumerate(names[half:])})

    result = subprocess.run(
        [sys.executable, str(MODEL_BLOCKS), "--blocks", str(blocks)],
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert f"{names[0]} = 1" in result.stdout
    assert f"{names[half]} = -1e-09" in result.stdout
    lines = (Path(environment["SIGNOFF_DIR"]) / "blocks.txt").read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(names)
    assert lines[1] == f"{names[1]} 2"


def test_model_blocks_missing_name_fails(environment, tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    block_deck(blocks / "only.sp", {name: 1 for name in model_blocks.NAMES[1:]})

    with pytest.raises(DeckError, match=model_blocks.NAMES[0]):
        model_blocks.measure_blocks(environment, blocks)


def test_model_blocks_name_from_two_decks_fails(environment, tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    block_deck(blocks / "first.sp", {name: 1 for name in model_blocks.NAMES})
    block_deck(blocks / "second.sp", {model_blocks.NAMES[3]: 2})

    with pytest.raises(DeckError, match="both"):
        model_blocks.measure_blocks(environment, blocks)


def test_model_blocks_failing_deck_fails(environment, tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    block_deck(blocks / "first.sp", {name: 1 for name in model_blocks.NAMES})
    (blocks / "second.sp").write_text((CASES / "spice_measure_failed.sp").read_text())

    result = subprocess.run(
        [sys.executable, str(MODEL_BLOCKS), "--blocks", str(blocks)],
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert not (Path(environment["SIGNOFF_DIR"]) / "blocks.txt").exists()
