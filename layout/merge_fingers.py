#!/usr/bin/env python3
"""Merge the single-finger MOS devices of an extracted netlist back into multi-finger devices."""
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.I)
VALUE = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    """SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    """Return the netlist with every set of parallel fingers written as one device.

    Fingers are parallel when they share gate, bulk, model and length and join
    the same two nets, in either order. The merged device gives no junction
    areas, so the kit's subcircuit computes them for its finger count.
    """
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(VALUE.findall(rest))
        if "w" not in values or "l" not in values:
            raise MergeError(f"{name}: no w or l")
        if number(values.get("ng", "1")) != 1 or number(values.get("m", "1")) != 1:
            raise MergeError(f"{name}: already has fingers or copies")
        key = (tuple(sorted((drain, source))), gate, bulk, model.lower(), values["l"])
        if key not in groups:
            groups[key] = [name, drain, source, 0.0, 0]
            out.append(key)
        groups[key][3] += number(values["w"])
        groups[key][4] += 1
    text = []
    for item in out:
        if isinstance(item, tuple):
            name, drain, source, width, fingers = groups[item]
            _, gate, bulk, model, length = item
            text.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={length} ng={fingers}")
        else:
            text.append(item)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("target", help="merged netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        if not any(MOS.match(line) for line in lines):
            raise MergeError(f"{args.source}: no MOS device")
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
