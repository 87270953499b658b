#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

from measure.tonefit import MeasureError

# Each isolated device's body and deep n-well, with the level of its feed, as
# a deck prints them: DEVICE_body, DEVICE_body_feed, DEVICE_deep_nwell and
# DEVICE_deep_nwell_feed, one "name = value" a line. A deck may add its body
# tap beside its divider's level, as NAME_tap and NAME_tap_feed, which is
# worked out apart, since mismatch of the divider's legs moves it by tens of mV.
KINDS = ("body", "deep_nwell")
OPTIONAL = ("tap",)
LINE = re.compile(r"(\w+?)_(body|deep_nwell|tap)(_feed)? = (\S+)")


def read_levels(path):
    """Level of each named net in a printout of name = value lines, in volts."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    levels = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a body or deep n-well level: {line.strip()[:60]!r}")
        device, kind, feed, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: level is not finite")
        key = (kind, device, bool(feed))
        if key in levels:
            raise MeasureError(f"{path}:{number}: {device} {kind}{' feed' * bool(feed)} given twice")
        levels[key] = value
    if not levels:
        raise MeasureError(f"{path}: no levels")
    return levels


def pairs(levels):
    """(device, level, feed level) of each body and each deep n-well, by kind."""
    found = {kind: [] for kind in KINDS + OPTIONAL}
    for (kind, device, feed), value in sorted(levels.items()):
        if feed:
            if (kind, device, False) not in levels:
                raise MeasureError(f"{device}: a {kind} feed level with no {kind} level")
            continue
        if (kind, device, True) not in levels:
            raise MeasureError(f"{device}: a {kind} level with no feed level")
        found[kind].append((device, value, levels[(kind, device, True)]))
    for kind in KINDS:
        if not found[kind]:
            raise MeasureError(f"no {kind} levels")
    return {kind: entries for kind, entries in found.items() if entries}


def worst_offset_mv(entries):
    """Largest distance of a level from its feed, in mV, and the device that has it."""
    if not entries:
        raise MeasureError("no levels to compare")
    offsets = []
    for device, level, feed in entries:
        if not (math.isfinite(level) and math.isfinite(feed)):
            raise MeasureError(f"{device}: level or feed is not finite")
        offsets.append((1000 * abs(level - feed), device))
    return max(offsets)


def offsets(*paths):
    """Worst body and worst deep n-well offset from the feed in mV, each with its device, by kind.

    Several printouts, as of the operating points of several runs of one
    bench, are read as one; a device named in two of them fails.
    """
    levels = {}
    for path in paths:
        for key, value in read_levels(path).items():
            if key in levels:
                kind, device, feed = key
                raise MeasureError(f"{path}: {device} {kind}{' feed' * feed} given in an earlier printout too")
            levels[key] = value
    return {kind: worst_offset_mv(entries) for kind, entries in pairs(levels).items()}


def write_script(path, found):
    """An ngspice script that sets body_offset_mv and deep_nwell_offset_mv.

    The first line marks a script, which source runs without loading it as
    a circuit in place of the deck's own.
    """
    lines = ["*ng_script", ".control"]
    lines += [f"let {kind}_offset_mv = {offset:.6e}" for kind, (offset, _) in found.items()]
    lines.append(".endc")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst body and deep n-well offset from their feeds")
    parser.add_argument("levels", nargs="+", help="printouts of DEVICE_body, DEVICE_body_feed, DEVICE_deep_nwell "
                                                  "and DEVICE_deep_nwell_feed lines")
    parser.add_argument("--script", metavar="FILE", required=True,
                        help="ngspice script that sets the offsets as vectors")
    args = parser.parse_args(argv)
    # A script left by an earlier run must not stand in for this one.
    Path(args.script).unlink(missing_ok=True)
    # The deck runs this, so its messages land in the ngspice log, where a
    # line that starts with Error voids the run.
    try:
        found = offsets(*args.levels)
    except MeasureError as error:
        print(f"Error: bodies: {error}")
        return 1
    write_script(args.script, found)
    for kind, (offset, device) in found.items():
        print(f"bodies: worst {kind.replace('_', ' ')} offset {offset:.4g} mV, on {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
