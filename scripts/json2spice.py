#!/usr/bin/env python3
"""Write a Yosys JSON netlist of standard cells as one SPICE subcircuit.

Cell pins are connected in the order of the kit's own cell netlists, and the
cell supply and well pins are tied to the subcircuit supplies.
"""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR", "VPB", "KAPWR"}
GROUND_PINS = {"VGND", "VNB"}


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def net_name(bit, port_bits, supply, ground):
    if bit == "1":
        return supply
    if bit in ("0", "x", "z"):
        return ground
    if bit in port_bits:
        return port_bits[bit]
    return f"n{bit}"


def convert(netlist, top, cell_pins, ports, supply, ground):
    module = netlist["modules"].get(top)
    if module is None:
        raise SystemExit(f"error: module {top} not in the netlist")

    port_bits = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise SystemExit(f"error: port {name} is tied to a constant")
            if bit in port_bits:
                raise SystemExit(f"error: ports {port_bits[bit]} and {name} share one net")
            port_bits[bit] = name if len(bits) == 1 else f"{name}_{index}"

    signals = [supply, ground] + list(port_bits.values())
    if sorted(signals) != sorted(ports):
        raise SystemExit(
            f"error: netlist ports {sorted(signals)} differ from requested {sorted(ports)}"
        )

    lines = [f".subckt {top} {' '.join(ports)}"]
    for count, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            raise SystemExit(f"error: cell {kind} ({name}) is not in the kit netlist")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(supply)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"error: pin {pin} of {name} is {len(bits)} bits wide")
                nodes.append(net_name(bits[0], port_bits, supply, ground))
            else:
                raise SystemExit(f"error: pin {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{count} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="kit SPICE netlist of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--ports", required=True, help="subcircuit pin order, space separated")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    cell_pins = read_cell_pins(args.cells)
    lines = convert(netlist, args.top, cell_pins, args.ports.split(), args.supply, args.ground)

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{args.output}: {len(lines) - 2} cells", file=sys.stderr)


if __name__ == "__main__":
    main()
