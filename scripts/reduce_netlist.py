"""Reduce an extracted netlist for simulation by merging its parallel transistors.

Magic extracts every finger and every unit of a common-centroid array as its own device, so
the extracted core holds about four times the transistors of its schematic, and ngspice's
time goes with their count. Transistors of one model and length on the same four nets are
one device: their widths, junction areas and perimeters add, and nf counts the fingers.
Dummies with gate, drain and source on one net carry no current and are dropped. Resistors,
capacitors and every other line pass through unchanged. The segments of a folded resistor
stay apart, because signoff compares each resistor's length with the schematic's and the
kit's model gives every segment its own contact resistance.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")

ADDED = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def parse_device(line):
    """Split an X line into its name, nets, model and parameters."""
    fields = line.split()
    name, rest = fields[0], fields[1:]
    for index, field in enumerate(rest):
        if "=" in field:
            break
    else:
        index = len(rest)
    words, settings = rest[:index], rest[index:]
    if len(words) < 2:
        raise NetlistError(f"device line without nets and model: {line}")
    nets, model = words[:-1], words[-1]
    params = OrderedDict()
    for setting in settings:
        key, sep, value = setting.partition("=")
        if not sep or not key or not value:
            raise NetlistError(f"unreadable parameter {setting!r} in: {line}")
        try:
            params[key.lower()] = number(value)
        except ValueError as error:
            raise NetlistError(f"parameter {setting!r} is not a number in: {line}") from error
    return name, nets, model, params


def format_number(value):
    return f"{value:.6g}"


def merge(lines):
    """Return the netlist lines with parallel transistors merged and dummies dropped."""
    out = []
    groups = OrderedDict()
    inside = False
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
        if inside and line[:1] in ("X", "x") and MOS.search(line):
            name, nets, model, params = parse_device(line)
            if len(nets) != 4:
                raise NetlistError(f"transistor without four nets: {line}")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"transistor without w and l: {line}")
            drain, gate, source, body = nets
            if drain == gate == source:
                continue
            ends = tuple(sorted((drain, source)))
            key = (model, ends, gate, body, round(params["l"], 6))
            if key not in groups:
                groups[key] = {"name": name, "nets": nets, "model": model, "params": OrderedDict(params),
                               "fingers": 0, "place": len(out)}
                out.append(None)
            else:
                if drain != groups[key]["nets"][0]:
                    # drain and source of this finger are the group's source and drain
                    for first, second in (("ad", "as"), ("pd", "ps")):
                        params[first], params[second] = params.get(second, 0.0), params.get(first, 0.0)
                for item in ADDED:
                    if item in params:
                        groups[key]["params"][item] = groups[key]["params"].get(item, 0.0) + params[item]
            groups[key]["fingers"] += int(round(params.get("nf", 1.0)))
            continue
        if lowered.startswith(".ends"):
            inside = False
        out.append(line)
    for group in groups.values():
        params = group["params"]
        params["nf"] = float(group["fingers"])
        text = " ".join(f"{key}={format_number(value)}" for key, value in params.items())
        out[group["place"]] = f"{group['name']} {' '.join(group['nets'])} {group['model']} {text}"
    return [line for line in out if line is not None]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as file:
            lines = file.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.source}: no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"reduce_netlist: error: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if line[:1] in "Xx" and MOS.search(line))
    after = sum(1 for line in merged if line[:1] in "Xx" and MOS.search(line))
    with open(args.target, "w") as file:
        file.write("\n".join(merged) + "\n")
    print(f"reduce_netlist: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
