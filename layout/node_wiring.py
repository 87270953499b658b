#!/usr/bin/env python3
"""Table of the extracted wiring capacitance on the RF nodes, by what it reaches."""
import argparse
import os
import re
import sys
from collections import OrderedDict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from well_areas import WellError, number, spice_lines  # noqa: E402  the same SPICE reader

RF_NODES = ("tx_node", "ant_node", "rx_node")
# what the capacitance reaches, in the order of the table's columns
GROUPS = (
    ("vss", lambda net: net == "vss"),
    ("vss_rf", lambda net: net == "vss_rf"),
    ("bodies", lambda net: net.startswith("body_")),
    ("deep n-wells", lambda net: net.startswith("dnw_")),
    ("gates", lambda net: re.search(r"(^|_)(gate|g)_", net) is not None),
)


class WiringError(Exception):
    pass


def capacitors(text):
    """(node, node, farads) of every two-terminal C card; continuation lines are joined."""
    try:
        lines = spice_lines(text)
    except WellError as error:
        raise WiringError(str(error))
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"{words[0]}: a capacitor has two nodes and a value")
        try:
            value = number(words[3].split("=")[-1])
        except WellError as error:
            raise WiringError(str(error))
        if value < 0:
            raise WiringError(f"{words[0]}: negative capacitance")
        found.append((words[1], words[2], value))
    return found


def group_of(net):
    if net in RF_NODES:
        return net
    for name, test in GROUPS:
        if test(net):
            return name
    return "other"


def split(caps):
    """For each RF node, farads by group (the other RF nodes by name), 'other' and 'total'."""
    table = OrderedDict((node, OrderedDict()) for node in RF_NODES)
    for node, row in table.items():
        for name, _ in GROUPS:
            row[name] = 0.0
        for other in RF_NODES:
            if other != node:
                row[other] = 0.0
        row["other"] = 0.0
        row["total"] = 0.0
    seen = set()
    for a, b, value in caps:
        for node, far in ((a, b), (b, a)):
            if node not in table or far == node:
                continue
            seen.add(node)
            row = table[node]
            row[group_of(far)] += value
            row["total"] += value
    missing = [node for node in RF_NODES if node not in seen]
    if missing:
        raise WiringError(f"no capacitance on {', '.join(missing)}")
    return table


def markdown(table):
    columns = [name for name, _ in GROUPS] + list(RF_NODES) + ["other", "total"]
    heads = ["node"] + [name if name in RF_NODES or name in ("other", "total") else f"to {name}" for name in columns]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for node, row in table.items():
        cells = [node] + ["-" if name == node else f"{row[name] * 1e15:.1f}" for name in columns]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist with the wiring as C cards between nets")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            caps = capacitors(handle.read())
        if not caps:
            raise WiringError(f"{args.netlist}: no capacitor")
        table = split(caps)
    except (OSError, UnicodeDecodeError, WiringError) as error:
        print(f"node_wiring: {error}", file=sys.stderr)
        return 1
    print(f"Extracted wiring capacitance on the RF nodes (fF), {args.netlist}; "
          "other: returns, loopback inner nodes, bias and the rest")
    print(markdown(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
