import argparse
import json
import re
import sys
from pathlib import Path

# force is a SystemVerilog keyword, so the RTL port carries a suffix
PORT_NAMES = {"force_in": "force"}


class NetlistError(Exception):
    pass


def cell_pins(spice_library):
    pins = {}
    for line in Path(spice_library).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no subcircuits in {spice_library}")
    return pins


def port_bits(name, port):
    if port.get("upto") or port.get("offset", 0) != 0:
        raise NetlistError(f"port {name} is not declared as [N:0]")
    spice_name = PORT_NAMES.get(name, name)
    bits = port["bits"]
    if len(bits) == 1:
        return [(spice_name, bits[0])]
    return [(f"{spice_name}_{index}", bits[index]) for index in reversed(range(len(bits)))]


def convert(netlist, top, spice_library, subcircuit):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    pins = cell_pins(spice_library)

    # ports, most significant bit first
    names = {}
    ports = []
    for name, port in module["ports"].items():
        for spice_name, bit in port_bits(name, port):
            if isinstance(bit, str):
                raise NetlistError(f"port {spice_name} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {spice_name} share one net")
            names[bit] = spice_name
            ports.append(spice_name)

    # named internal nets
    used = set(ports) | {"vdd", "vss"}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            label = re.sub(r"\W", "_", name if len(net["bits"]) == 1 else f"{name}_{index}")
            if label not in used:
                names[bit] = label
                used.add(label)

    # cell instances
    lines = [f".subckt {subcircuit} vdd vss {' '.join(ports)}"]
    for index, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {kind} is not in {spice_library}")
        nodes = []
        for pin in pins[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
                continue
            if pin not in cell["connections"]:
                raise NetlistError(f"pin {pin} of a {kind} is not connected")
            (bit,) = cell["connections"][pin]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of a {kind} is tied to constant {bit}")
            nodes.append(names.get(bit, f"n{bit}"))
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {subcircuit}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write a Yosys JSON gate netlist as a SPICE subcircuit")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("spice_library", help="standard cell SPICE library")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--subcircuit", required=True)
    options = parser.parse_args(arguments)

    try:
        netlist = json.loads(Path(options.netlist).read_text())
        text = convert(netlist, options.top, options.spice_library, options.subcircuit)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
