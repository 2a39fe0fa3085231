import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
REQUIRED = ("w", "l", "as", "ad", "ps", "pd")
SIDES = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
EXPONENTS = {"w": -6, "ps": -6, "pd": -6, "as": -12, "ad": -12}
SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
UNIT_SUFFIX = {-6: "u", -12: "p"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        return None
    suffix = (match.group(2) or "").lower()
    return value.scaleb(SUFFIXES[suffix]) if suffix else value


def statements(text):
    """Lines joined with their + continuations, each with its first line number."""
    result = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not result:
                raise NetlistError(f"line {line_number}: continuation with no line before it")
            result[-1][1].append(line)
        else:
            result.append((line_number, [line]))
    return result


def is_transistor(fields):
    return bool(fields) and fields[0][0] in "xX" and any(field.lower() in MODELS for field in fields[1:])


class Finger:

    def __init__(self, line_number, lines):
        self.line_number = line_number
        self.lines = lines
        text = " ".join([lines[0]] + [line[1:] for line in lines[1:]])
        fields = re.sub(r"\s*=\s*", "=", text).split()
        first_parameter = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        if first_parameter != 6 or fields[5].lower() not in MODELS:
            self.fail("expected name, drain, gate, source, body, model and parameters")
        self.name, self.drain, self.gate, self.source, self.body, self.model = fields[:6]

        self.parameters = {}
        self.values = {}
        for field in fields[6:]:
            name, _, text = field.partition("=")
            value = spice_number(text)
            if not name or value is None:
                self.fail(f"cannot read parameter '{field}'")
            if name.lower() in self.parameters:
                self.fail(f"parameter {name} given twice")
            self.parameters[name.lower()] = (name, text)
            self.values[name.lower()] = value

        missing = [name for name in REQUIRED if name not in self.values]
        if missing:
            self.fail(f"missing {', '.join(missing)}")
        fingers = self.values.get("ng", Decimal(1))
        if fingers < 1 or fingers != fingers.to_integral_value():
            self.fail(f"ng must be a whole number of fingers, not {self.parameters['ng'][1]}")
        self.fingers = int(fingers)

    def fail(self, message):
        raise NetlistError(f"line {self.line_number}: {message}")

    def key(self):
        nets = frozenset((self.drain.lower(), self.source.lower()))
        return self.model.lower(), self.values["l"], self.gate.lower(), self.body.lower(), nets

    def others(self):
        return {name: value for name, value in self.values.items() if name not in EXPONENTS and name not in ("l", "ng")}


class Transistor:
    """Fingers of one device, summed on the drain and source sides of the first finger."""

    def __init__(self, first):
        self.first = first
        self.fingers = [first]
        self.count = first.fingers
        self.sums = {name: first.values[name] for name in EXPONENTS}

    def add(self, finger):
        if finger.others() != self.first.others():
            finger.fail(f"parameters other than sizes differ from {self.first.name} on line {self.first.line_number}")
        exchanged = finger.drain.lower() != self.first.drain.lower()
        for name in EXPONENTS:
            self.sums[SIDES.get(name, name) if exchanged else name] += finger.values[name]
        self.count += finger.fingers
        self.fingers.append(finger)

    def lines(self):
        if len(self.fingers) == 1:
            return self.first.lines
        first = self.first
        fields = [first.name, first.drain, first.gate, first.source, first.body, first.model]
        for name, (written, text) in first.parameters.items():
            if name in EXPONENTS:
                text = value_text(self.sums[name], EXPONENTS[name])
            elif name == "ng":
                text = str(self.count)
            fields.append(f"{written}={text}")
            if name == "l" and "ng" not in first.parameters:
                fields.append(f"ng={self.count}")
        return [" ".join(fields)]


def value_text(value, exponent):
    scaled = value.scaleb(-exponent).normalize()
    return format(scaled, "f") + UNIT_SUFFIX[exponent]


def merge(text):
    if not text.strip():
        raise NetlistError("empty netlist")

    output = []
    transistors = {}
    for line_number, lines in statements(text):
        fields = lines[0].split()
        if is_transistor(fields):
            finger = Finger(line_number, lines)
            key = finger.key()
            if key in transistors:
                transistors[key].add(finger)
            else:
                transistors[key] = Transistor(finger)
                output.append(transistors[key])
            continue

        # fingers merge only within one subcircuit
        if fields and fields[0].lower() in (".subckt", ".ends"):
            transistors = {}
        output.append(lines)

    merged = []
    for entry in output:
        merged.extend(entry.lines() if isinstance(entry, Transistor) else entry)
    return "\n".join(merged) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="merge the fingers of each transistor in an extracted netlist")
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("output")
    options = parser.parse_args(arguments)

    try:
        text = merge(Path(options.netlist).read_text())
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers.py: {options.netlist}: {error}", file=sys.stderr)
        return 1

    try:
        Path(options.output).write_text(text)
    except OSError as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
