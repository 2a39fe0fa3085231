import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?\$ROOT/([^\s\"]+)\"?\s*$", re.IGNORECASE)
SIM_ARGS = re.compile(r"(sim_args\s*=\s*\[\s*\")([^\"]+)(\")", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# ngspice reports a failed measure on stdout and its errors on stderr, and keeps going after most of them
FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror on line\b", re.IGNORECASE),
    re.compile(r"^\s*meas\w*\s.*\bfailed!", re.IGNORECASE),
    re.compile(r"\bsimulation interrupted\b", re.IGNORECASE),
    re.compile(r"\bno simulations run\b", re.IGNORECASE),
    re.compile(r"\btimestep too small\b", re.IGNORECASE),
    re.compile(r"\bis not available\b", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
)
ANALYSIS = re.compile(r"^\s*No\. of Data Rows\s*:", re.MULTILINE)


class DeckError(Exception):
    pass


def expand(path, root, seen=()):
    """Deck text with every $ROOT include put in place, as signoff writes a bench deck."""
    if path in seen:
        raise DeckError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}") from error

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(root / match.group(1), root, seen + (path,)).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def link_cosim_files(text, folder):
    """Links each d_cosim file into the run folder under a lower-case name, since ngspice lowers the path."""
    count = 0

    def replace(match):
        nonlocal count
        target = Path(match.group(2))
        if not target.is_file():
            raise DeckError(f"d_cosim file {target} is missing")
        name = f"cosim{count}{target.suffix.lower()}"
        count += 1
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target.resolve())
        return f"{match.group(1)}./{name}{match.group(3)}"

    return SIM_ARGS.sub(replace, text)


def compose(deck, header, netlist, root, parameters=None):
    """Title line, the corner's header and the cells, then the deck's own lines.

    Parameters given are set after the deck's lines, so that they override the deck's own values as signoff's
    parameters do in a bench deck.
    """
    title, _, body = expand(deck, root).partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise DeckError(f"{deck} has no title line")
    if parameters:
        lines = body.splitlines()
        end = next((index for index in range(len(lines) - 1, -1, -1) if lines[index].strip()), None)
        if end is None or lines[end].strip().lower() != ".end":
            raise DeckError(f"{deck} does not close with .end, so its parameters cannot be set")
        settings = [f".param {name}={value}" for name, value in parameters.items()]
        body = "\n".join(lines[:end] + settings + lines[end:]) + "\n"
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def header_parameters(header):
    """Parameters that a signoff header sets, by name, as text."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise DeckError(f"cannot read {header}: {error.strerror}") from error
    parameters = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != ".param":
            continue
        for field in fields[1:]:
            name, equals, value = field.partition("=")
            if not equals or not name or not value:
                raise DeckError(f"{header}: cannot read the parameter {field!r}")
            parameters[name] = value
    return parameters


def parse_values(output):
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DeckError(f"{name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise DeckError(f"{name} is not finite: {text}")
        if name in values and values[name] != value:
            raise DeckError(f"{name} printed twice, {values[name]} and {value}")
        values[name] = value
    return values


def check_output(output, returncode):
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            raise DeckError(f"ngspice: {line.strip()}")
    if returncode != 0:
        raise DeckError(f"ngspice exited with {returncode}")
    if not ANALYSIS.search(output):
        raise DeckError("no analysis ran")


def run_deck(deck, environment=None, root=ROOT, parameters=None):
    """Runs one deck in $SIGNOFF_DIR and returns its printed values by name."""
    environment = dict(os.environ if environment is None else environment)
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise DeckError(f"{' and '.join(missing)} not set")
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"deck {deck} is missing")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise DeckError(f"{name} file {environment[name]} is missing")
    folder = Path(environment["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # run folder copy
    text = compose(deck, Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve(), root,
                   parameters)
    text = link_cosim_files(text, folder)
    run = folder / f"{deck.stem}.sp"
    run.write_text(text)

    # one thread, output kept beside the deck
    environment["OMP_NUM_THREADS"] = "1"
    result = subprocess.run(
        ["ngspice", "-b", run.name],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    (folder / f"{deck.stem}.log").write_text(result.stdout)

    check_output(result.stdout, result.returncode)
    return parse_values(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run an ngspice deck as a command bench, with the corner's header and cells.")
    parser.add_argument("deck", type=Path)
    arguments = parser.parse_args(argv)
    try:
        values = run_deck(arguments.deck)
    except DeckError as error:
        print(f"spice_deck.py: {arguments.deck}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
