#!/usr/bin/env python3
"""Feed level of every body and deep n-well of the switch, mode by mode.

Each switch device of the core sits in its own isolated p-well. Its body
drive holds the body at the body tap's level while the device is on and at
vss while it is off, and feeds the deep n-well from vdd. An operating point
of such wells can land far from these levels (design review, finding 20),
so every bench starts each body and deep n-well from a .nodeset at its feed
level, and prints each level beside its feed for measure.bodies.

This module is the one list of those feeds. It writes

- the nodesets of each mode, one include file a mode and a copy of the
  switch (make feeds, from the body tap's netlist, whose divider ratio sets
  the on-body start);
- an ngspice script that prints every body and deep n-well beside its feed
  for measure.bodies, the on-body feed read from the operating point's own
  tap node.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.tonefit import MeasureError

# The isolated switch devices, as the body and deep n-well pins of the core
# name them (body_<device>, dnw_<device>), in the order of the enables.
DEVICES = ("tx_series", "rx_series", "tx_shunt", "rx_shunt", "ant_shunt")
# Switch devices that each mode turns on. The loop switches stay on the
# substrate and have no well of their own. reset is every enable low, the
# sequencer's state while rst_n is held. unpowered is the operating point of
# a bench whose supplies ramp from 0, where every feed is at 0.
ON = {
    "unpowered": (),
    "reset": (),
    "isolate": ("tx_shunt", "rx_shunt"),
    "transmit": ("tx_series", "rx_shunt"),
    "receive": ("rx_series", "tx_shunt"),
    "loopback": ("ant_shunt",),
}
# Copies of the switch that the benches hold: tr_switch instance and its vdd net.
COPIES = {"": ("xdut", "vdd"), "a": ("xdut_a", "vdd_a"), "b": ("xdut_b", "vdd_b")}

# Where the wells and the tap sit below a tr_switch instance: the body and
# deep n-well nets in tr_switch itself, where the drawn core and its wells'
# isolbox level (rf_core_wells) meet, the tap in the core.
TAP = "xcore.level"
# The RF bias, which the divider and its regulator hold at mid-rail. Its
# operating point failed on KLU without a start there (design notes, Isolated core).
BIAS = "xcore.bias"

# The tap's netlist, whose divider ratio sets its own feed level.
TAP_NETLIST = Path(__file__).resolve().parent.parent / "build" / "xschem" / "body_tap.spice"

RESISTOR = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+(rhigh|rppd|rsil)\s+(.*)$", re.I)
VALUE = re.compile(r"(\w+)=(\S+)")


def body_net(dut, device):
    return f"{dut}.body_{device}"


def deep_nwell_net(dut, device):
    return f"{dut}.dnw_{device}"


def tap_net(dut):
    return f"{dut}.{TAP}"


def number(text):
    """A SPICE number such as 171.5e-6 or 1.5u."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except ValueError:
        raise MeasureError(f"{text!r} is not a number") from None


def tap_ratio(path):
    """Share of vdd at the tap's level node, from the squares of its resistor network.

    The tap is a divider of one resistor model between vdd, level and vss,
    so its ratio is set by the squares (l / w, over m) of its legs. A tap
    of mixed models or with no path between the three pins is refused.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the tap netlist {path}: {error.strerror}") from error
    starts = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt body_tap ")]
    if len(starts) != 1 or lines[starts[0]].split()[2:] != ["vdd", "level", "vss"]:
        raise MeasureError(f"{path}: not one .subckt body_tap vdd level vss")
    tap = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        tap.append(line)
    legs, models = [], set()
    for line in tap:
        match = RESISTOR.match(line.strip())
        if not match:
            continue
        first, second, model, rest = match.groups()
        values = {key.lower(): value for key, value in VALUE.findall(rest)}
        try:
            squares = number(values["l"]) / number(values["w"]) / number(values.get("m", "1"))
        except KeyError as error:
            raise MeasureError(f"{path}: resistor without {error.args[0]}: {line.strip()}") from None
        legs.append((first, second, squares))
        models.add(model.lower())
    if not legs:
        raise MeasureError(f"{path}: the tap has no resistors")
    if len(models) > 1:
        raise MeasureError(f"{path}: the tap mixes resistor models {sorted(models)}, so squares give no ratio")
    nodes = sorted({node for first, second, _ in legs for node in (first, second)} - {"vdd", "vss"})
    if "level" not in nodes:
        raise MeasureError(f"{path}: no resistor reaches level")
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    source = np.zeros(len(nodes))
    for first, second, squares in legs:
        g = 1.0 / squares
        for here, there in ((first, second), (second, first)):
            if here in index:
                conductance[index[here], index[here]] += g
                if there in index:
                    conductance[index[here], index[there]] -= g
                elif there == "vdd":
                    source[index[here]] += g
    try:
        levels = np.linalg.solve(conductance, source)
    except np.linalg.LinAlgError:
        raise MeasureError(f"{path}: the tap's level has no DC path to both vdd and vss") from None
    ratio = float(levels[index["level"]])
    if not 0.0 < ratio < 1.0:
        raise MeasureError(f"{path}: tap ratio {ratio:g} is not between vss and vdd")
    return ratio


def nodesets(mode, dut, ratio):
    """.nodeset lines that start every body, every deep n-well and the tap of one copy at its feed in mode."""
    if mode not in ON:
        raise MeasureError(f"no mode {mode!r}; modes are {', '.join(ON)}")
    level, vdd = (f"{{{ratio:.6f}*vdd}}", "{vdd}") if mode != "unpowered" else ("0", "0")
    mid = "{vdd/2}" if mode != "unpowered" else "0"
    lines = [f".nodeset v({tap_net(dut)})={level} v({dut}.{BIAS})={mid}"]
    for device in DEVICES:
        body = level if device in ON[mode] else "0"
        lines.append(f".nodeset v({body_net(dut, device)})={body} v({deep_nwell_net(dut, device)})={vdd}")
    return lines


def nodeset_file(mode, copy, ratio, tap):
    dut, _ = COPIES[copy]
    on = ", ".join(ON[mode]) or "none"
    if mode == "unpowered":
        head = [f"* Feed levels of {dut} with every supply at 0, as a bench whose supplies ramp",
                "* from 0 starts: every body, deep n-well and the tap at 0."]
    else:
        head = [f"* Feed levels of {dut} in {mode} (switch devices on: {on}): each body at the tap's",
                "* level when its device is on and at vss when it is off, each deep n-well at vdd,",
                f"* the tap at {ratio:.6f} of vdd, its divider's ratio in {tap}."]
    head.append("* Written by measure/feeds.py (make feeds); edit that, not this.")
    return "\n".join(head + nodesets(mode, dut, ratio)) + "\n"


def write_nodesets(tap, folder):
    """One include file a mode and a copy: MODE.spice for xdut, MODE_a.spice and MODE_b.spice for xdut_a and xdut_b."""
    ratio = tap_ratio(tap)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for mode in ON:
        for copy in COPIES:
            path = folder / (f"{mode}_{copy}.spice" if copy else f"{mode}.spice")
            path.write_text(nodeset_file(mode, copy, ratio, tap))
            written.append(path)
    return ratio, written


def level_lines(mode, dut, vdd, levels, point="op", name="", ratio=None):
    """Control lines that print each body and deep n-well beside its feed, as measure.bodies reads them.

    point is op for the vectors of an operating point, first for a
    transient's first point (its operating point) and last for its end. The
    on-body feed is the tap node of the same run, so the tap may move without
    this list changing. With ratio, the tap itself is written beside its
    own feed, ratio times vdd, so that a tap dragged off its divider, which
    carries the on bodies with it, shows too (measure.bodies, tap_offset_mv).
    """
    if mode not in ON:
        raise MeasureError(f"no mode {mode!r}; modes are {', '.join(ON)}")
    if mode == "unpowered":
        raise MeasureError("an unpowered operating point has every feed at 0; read the levels in a powered mode")
    lines = []
    if ratio is not None:
        lines += [f"let feed_level = {ratio:.6f}*v({vdd})", f"let {name}body_tap_feed = feed_level{index('feed_level', point)}",
                  f"let well_level = v({tap_net(dut)})", f"let {name}body_tap = well_level{index('well_level', point)}",
                  f"print {name}body_tap {name}body_tap_feed >> {levels}"]
    for device in DEVICES:
        feed = f"v({tap_net(dut)})" if device in ON[mode] else "0"
        for kind, net, feed_of in (("body", body_net(dut, device), feed),
                                   ("deep_nwell", deep_nwell_net(dut, device), f"v({vdd})")):
            if feed_of == "0":
                lines.append(f"let {name}{device}_{kind}_feed = 0")
            else:
                lines.append(f"let feed_level = {feed_of}")
                lines.append(f"let {name}{device}_{kind}_feed = feed_level{index('feed_level', point)}")
            lines.append(f"let well_level = v({net})")
            lines.append(f"let {name}{device}_{kind} = well_level{index('well_level', point)}")
            lines.append(f"print {name}{device}_{kind} {name}{device}_{kind}_feed >> {levels}")
    return lines


POINTS = ("op", "first", "last")


def index(vector, point):
    """Index of an ngspice vector at point; an operating point's vectors are scalars, which take none."""
    if point not in POINTS:
        raise MeasureError(f"no point {point!r}; points are {', '.join(POINTS)}")
    return {"op": "", "first": "[0]", "last": f"[length({vector})-1]"}[point]


def level_nets(duts):
    """Every net that the level lines of the (tr_switch instance, its vdd) in duts read, for a save list."""
    nets = []
    for dut, vdd in duts:
        for net in [tap_net(dut), vdd] + [f(dut, device) for device in DEVICES for f in (body_net, deep_nwell_net)]:
            if net not in nets:
                nets.append(net)
    return nets


def write_save_script(path, modes):
    """An ngspice script that saves every net of the level lines, to be sourced before a transient."""
    duts = [COPIES[copy] for _, copy in modes]
    lines = ["*ng_script", ".control"] + [f"save v({net})" for net in level_nets(duts)] + [".endc"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_level_script(path, modes, levels, point="op", label="", ratio=None):
    """An ngspice script that appends every body and deep n-well level and feed to levels.

    modes is a list of (mode, copy). The first line marks a script, which
    source runs without loading it as a circuit in place of the deck's own.
    """
    lines = ["*ng_script", ".control"]
    for mode, copy in modes:
        dut, vdd = COPIES[copy]
        name = "".join(f"{word}_" for word in (label, copy) if word)
        lines += level_lines(mode, dut, vdd, levels, point, name, ratio)
    lines.append(".endc")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Feed levels of the switch's bodies and deep n-wells")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("nodesets", help="write the nodeset include files of every mode")
    write.add_argument("tap", help="netlist of body_tap")
    write.add_argument("--out", required=True, help="folder of the include files")
    levels = commands.add_parser("levels", help="write an ngspice script that prints every level and its feed")
    levels.add_argument("modes", nargs="+", metavar="MODE[:COPY]",
                        help="mode of the operating point, with the copy (a or b) where a bench holds two")
    levels.add_argument("--script", required=True, help="the ngspice script to write")
    levels.add_argument("--levels", default="well_levels.txt", help="file that the script appends to")
    levels.add_argument("--saves", metavar="FILE", help="also write a script that saves every net it reads, "
                                                         "for a transient with a save list")
    levels.add_argument("--tap", default=str(TAP_NETLIST), help="netlist of body_tap, whose divider sets the "
                                                               "tap's own feed (default: %(default)s)")
    levels.add_argument("--label", default="", help="word before each device's name, where one bench "
                                                      "checks the operating points of several runs")
    levels.add_argument("--point", choices=POINTS, default="op",
                        help="op: the vectors of an operating point; first: a transient's first point, its "
                             "operating point; last: a transient's end")
    args = parser.parse_args(argv)
    try:
        if args.command == "nodesets":
            ratio, written = write_nodesets(args.tap, args.out)
            print(f"feeds: tap at {ratio:.4f} of vdd, {len(written)} nodeset files in {args.out}")
            return 0
        modes = []
        for word in args.modes:
            mode, _, copy = word.partition(":")
            if copy not in COPIES:
                raise MeasureError(f"no copy {copy!r}; copies are {', '.join(repr(c) for c in COPIES)}")
            modes.append((mode, copy))
        # Neither a script nor levels left by an earlier run may stand in for this one's.
        Path(args.script).unlink(missing_ok=True)
        Path(args.levels).unlink(missing_ok=True)
        write_level_script(args.script, modes, args.levels, args.point, args.label, tap_ratio(args.tap))
        if args.saves:
            write_save_script(args.saves, modes)
    except MeasureError as error:
        # Run from a deck, a line that starts with Error voids the run.
        print(f"Error: feeds: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
