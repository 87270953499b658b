#!/usr/bin/env python3
"""Write the equal fingers of an extracted netlist as copies (m) of one finger."""
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.I)
VALUE = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    pass


def number(text):
    """SPICE number with an optional scale letter, to six digits so that equal sizes compare equal."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable number {text!r}")
    return float(f"{float(match.group(1)) * SCALE.get(match.group(2), 1.0):.6g}")


def merge(lines):
    """Return the netlist with every set of equal parallel fingers written as one finger with m copies.

    Fingers are equal when they share gate, bulk, model, width and length and
    join the same two nets, in either order, with the same junction area and
    perimeter on each net. Copies keep the junctions of every finger, which a
    single device of ng fingers would put behind one bulk resistance.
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
        missing = [key for key in ("w", "l") + JUNCTION if key not in values]
        if missing:
            raise MergeError(f"{name}: no {', '.join(missing)}")
        if number(values.get("ng", "1")) != 1 or number(values.get("m", "1")) != 1:
            raise MergeError(f"{name}: already has fingers or copies")
        ends = sorted([(drain, number(values["ad"]), number(values["pd"])),
                       (source, number(values["as"]), number(values["ps"]))])
        key = (tuple(ends), gate, bulk, model.lower(), number(values["w"]), number(values["l"]))
        if key not in groups:
            extra = " ".join(f"{k}={v}" for k, v in values.items() if k not in ("w", "l", "ng", "m") + JUNCTION)
            groups[key] = [name, extra, 0]
            out.append(key)
        groups[key][2] += 1
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        name, extra, copies = groups[item]
        ((drain, ad, pd), (source, area, perimeter)), gate, bulk, model, width, length = item
        device = (f"{name} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u "
                  f"ng=1 m={copies} ad={ad * 1e12:.6g}p pd={pd * 1e6:.6g}u as={area * 1e12:.6g}p "
                  f"ps={perimeter * 1e6:.6g}u")
        text.append(f"{device} {extra}".rstrip())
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
