import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from merge_fingers import NetlistError, statements  # noqa: E402

# pm_core keeps each pair apart that wavdrop_core joins, so that a loop can be opened between its two nodes
JOINED = {"pg_pass": "pg", "vg1_ea": "vg1", "rep_sense": "rep", "shc_copy": "shc", "p1_shift": "p1"}
OPENINGS = {"vfvf", "ifvf", "vea", "iea", "vsense", "isense", "vshift", "ishift", "vbuffer", "ibuffer"}


def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuations joined and comments dropped."""
    lines = []
    for _, parts in statements(text):
        line = " ".join(part.lstrip("+").split("$")[0].strip() for part in parts).strip()
        if line and not line.startswith("*"):
            lines.append(line)
    starts = [n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split()[0] == ".ends":
            return lines[starts[0]].split()[2:], body
        body.append(line.split())
    raise ValueError(f"{name} has no .ends")


def joined(text, name):
    ports, body = subcircuit(text, name)
    elements = set()
    for fields in body:
        if fields[0] in OPENINGS:
            continue
        elements.add((fields[0], tuple(JOINED.get(field, field) for field in fields[1:])))
    return ports, elements


def pairs_kept_apart(bench_text):
    """The split nodes that some device of pm_core, not only an opening, still reaches."""
    _, body = subcircuit(bench_text, "pm_core")
    nodes = {node for fields in body if fields[0] not in OPENINGS for node in fields[1:]}
    return {node for node in JOINED if node in nodes}


def core_difference(bench_text, core_text):
    bench_ports, bench_elements = joined(bench_text, "pm_core")
    core_ports, core_elements = joined(core_text, "wavdrop_core")
    return bench_ports != core_ports, bench_elements ^ core_elements


def test_pm_core_is_wavdrop_core_opened():
    bench = (ROOT / "bench/pm.sp").read_text()
    ports_differ, elements = core_difference(bench, (ROOT / "ip/wavdrop_core.sp").read_text())

    assert not ports_differ
    assert elements == set()


def test_pm_core_every_opening_in_place():
    bench = (ROOT / "bench/pm.sp").read_text()
    _, body = subcircuit(bench, "pm_core")

    assert {fields[0] for fields in body} >= OPENINGS
    assert pairs_kept_apart(bench) == set(JOINED)


def test_pair_left_joined_is_found():
    bench = (ROOT / "bench/pm.sp").read_text()
    assert " pg pg_pass x " in bench
    joined_bench = bench.replace(" pg pg_pass x ", " pg pg x ")

    assert pairs_kept_apart(joined_bench) == set(JOINED) - {"pg_pass"}


def test_block_left_out_is_found():
    bench = (ROOT / "bench/pm.sp").read_text()
    assert "xclamp vss x vg1 ldo_clamp\n" in bench
    core = (ROOT / "ip/wavdrop_core.sp").read_text()
    _, elements = core_difference(bench.replace("xclamp vss x vg1 ldo_clamp\n", ""), core)

    assert elements == {("xclamp", ("vss", "x", "vg1", "ldo_clamp"))}


def test_connection_changed_is_found():
    # the error amplifier's hold tied low in the bench and not driven by the release
    bench = (ROOT / "bench/pm.sp").read_text()
    assert "nb hold ldo_ea" in bench
    core = (ROOT / "ip/wavdrop_core.sp").read_text()
    _, elements = core_difference(bench.replace("nb hold ldo_ea", "nb vss ldo_ea"), core)

    assert {name for name, _ in elements} == {"xea"}


def test_port_order_is_compared():
    core = (ROOT / "ip/wavdrop_core.sp").read_text()
    swapped = core.replace(".subckt wavdrop_core vin vpass", ".subckt wavdrop_core vpass vin", 1)
    assert swapped != core
    ports_differ, _ = core_difference((ROOT / "bench/pm.sp").read_text(), swapped)

    assert ports_differ


@pytest.mark.parametrize(
    "text, message",
    [
        ("* nothing here\n", "0 definitions"),
        (".subckt pm_core a b\nr1 a b 1k\n", "no .ends"),
        ("+ a b\n", "continuation with no line before it"),
        (".subckt pm_core a\n.ends\n.subckt pm_core a\n.ends\n", "2 definitions"),
    ],
)
def test_garbled_bench_fails(text, message):
    with pytest.raises((ValueError, NetlistError), match=message):
        subcircuit(text, "pm_core")
