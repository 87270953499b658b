#!/usr/bin/env python3
import argparse
import json
import math
import sys

COUNTS = ("untimed", "slew_violations", "capacitance_violations", "fanout_violations",
          "antenna_violations", "cells")
VALUES = ("setup_slack_ns", "hold_slack_ns", "cell_area_um2", "core_area_um2")
ROUTE_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_corner(text, source="corner log"):
    """The flow_* lines that flow/timing.tcl prints for one corner."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2 or not words[0].startswith("flow_"):
            continue
        key, value = words[0][len("flow_"):], words[1]
        if key in found:
            raise ReportError(f"{source}: {key} printed twice")
        found[key] = value

    if "corner" not in found:
        raise ReportError(f"{source}: no corner name")
    corner = {"corner": found["corner"]}
    for key in COUNTS + VALUES:
        if key not in found:
            raise ReportError(f"{source}: no {key}")
        try:
            number = float(found[key])
        except ValueError:
            raise ReportError(f"{source}: {key} is not a number: {found[key]!r}") from None
        if not math.isfinite(number):
            raise ReportError(f"{source}: {key} is {found[key]}")
        if key in COUNTS:
            if number < 0 or number != int(number):
                raise ReportError(f"{source}: {key} is not a count: {found[key]!r}")
            number = int(number)
        corner[key] = number
    return corner


def read_route(text, source="route metrics"):
    """The detailed router's violation count after its last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"{source}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{source}: {ROUTE_KEY} is not a count: {count!r}")
    return count


def figures(corners, route_drc):
    """Worst slack over the corners, and the layout's violations, as name = value pairs."""
    if not corners:
        raise ReportError("no corner logs")
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise ReportError(f"corner named twice: {names}")
    for corner in corners:
        if corner["untimed"]:
            raise ReportError(f"{corner['corner']}: {corner['untimed']} lines of check_setup, "
                              "so part of the design is untimed")

    antenna = max(corner["antenna_violations"] for corner in corners)
    first = corners[0]
    result = {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "route_violations": route_drc + antenna,
    }
    for corner in corners:
        result[f"setup_slack_{corner['corner']}_ns"] = corner["setup_slack_ns"]
        result[f"hold_slack_{corner['corner']}_ns"] = corner["hold_slack_ns"]
    result["drc_violations"] = route_drc
    result["antenna_violations"] = antenna
    result["electrical_violations"] = max(
        corner["slew_violations"] + corner["capacitance_violations"] + corner["fanout_violations"]
        for corner in corners)
    result["cell_count"] = first["cells"]
    result["cell_area_um2"] = first["cell_area_um2"]
    result["core_area_um2"] = first["core_area_um2"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sign-off figures of the routed sequencer.")
    parser.add_argument("--route", required=True, help="the detailed route step's metrics (JSON)")
    parser.add_argument("corners", nargs="+", help="one log of flow/timing.tcl per corner")
    args = parser.parse_args(argv)

    try:
        with open(args.route) as handle:
            route_drc = read_route(handle.read(), args.route)
        corners = []
        for path in args.corners:
            with open(path) as handle:
                corners.append(read_corner(handle.read(), path))
        result = figures(corners, route_drc)
    except (OSError, ReportError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
