"""SPICE subcircuit of the synthesised control logic, from Yosys's JSON netlist and the kit's cell SPICE."""

import json
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

# Port order of the subcircuit, as the RTL declares them
PORTS = ("clk", "rst_n", "en_req", "test_req", "trim_in", "EN", "TEST", "CHG", "TRIM", "READY")


def cell_pins(spice_text):
    """Pin order of every .subckt in a SPICE library."""
    pins = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise ValueError("the cell library holds no .subckt")
    return pins


def node_name(port, index, width):
    return port if width == 1 else f"{port}{index}"


def subcircuit(netlist, pins, top, order=PORTS):
    """The top module of a Yosys JSON netlist as SPICE text, with VDD and VSS added to every cell."""
    try:
        module = netlist["modules"][top]
    except KeyError:
        raise ValueError(f"the netlist has no module {top}") from None

    if sorted(module["ports"]) != sorted(order):
        raise ValueError(f"the module's ports {sorted(module['ports'])} are not {sorted(order)}")
    names, ports = {}, []
    for port in order:
        bits = module["ports"][port]["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise ValueError(f"port {port} is tied to the constant {bit}")
            names[bit] = node_name(port, index, len(bits))
            ports.append(names[bit])

    lines = [f".subckt {top} {' '.join(ports + list(SUPPLIES))}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"cell {instance} is a {kind}, which the kit's SPICE does not hold")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                raise ValueError(f"pin {pin} of {instance} ({kind}) is not connected")
            if len(bits) != 1 or isinstance(bits[0], str):
                raise ValueError(f"pin {pin} of {instance} ({kind}) is tied to {bits}")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        extra = set(cell["connections"]) - set(pins[kind])
        if extra:
            raise ValueError(f"{instance} ({kind}) has pins {sorted(extra)} that the kit's SPICE lacks")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(json_path, spice_path, output_path, top="dincap_ctrl"):
    netlist = json.loads(Path(json_path).read_text())
    pins = cell_pins(Path(spice_path).read_text())
    text = subcircuit(netlist, pins, top)
    Path(output_path).write_text(f"* {top}, written by ctrl/netlist.py from the Yosys netlist\n" + text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: netlist.py NETLIST.json CELLS.spice OUTPUT.spice")
    main(*sys.argv[1:])
