#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

from measure.tonefit import MeasureError, NoCompression, p1db, read_wrdata, run_folder, tone_amplitudes

TONE = 10e9
WINDOW = 1e-9
LOAD = 50.0
LEAST_POINTS = 8
NAME = re.compile(r"compression_(-?\d+(?:\.\d+)?)\.txt")


def output_dbm(path):
    """Power of the fundamental into the ANT load over the last window of one run."""
    time, vectors = read_wrdata(path, 1)
    amplitude = tone_amplitudes(time, vectors[:, 0], time[-1] - WINDOW, [TONE], WINDOW)[0]
    if not amplitude > 0:
        raise MeasureError(f"{path}: no output tone")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def measure(folder):
    runs = []
    for path in sorted(Path(folder).glob("compression_*.txt")):
        match = NAME.fullmatch(path.name)
        if not match:
            raise MeasureError(f"{path.name}: input power not in the name")
        runs.append((float(match.group(1)), output_dbm(path)))
    if len(runs) < LEAST_POINTS:
        raise MeasureError(f"{len(runs)} sweep points in {folder}, at least {LEAST_POINTS} are needed")
    pin, pout = zip(*runs)
    try:
        return p1db(pin, pout), False
    except NoCompression:
        # A sweep that never loses 1 dB proves the point is above its top.
        return max(pin), True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input 1 dB compression point of the compression bench")
    parser.add_argument("folder", nargs="?", default=None, help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        value, bound = measure(run_folder(args.folder))
    except MeasureError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    if bound:
        print(f"compression: no 1 dB compression up to {value:g} dBm, printed as a lower bound")
    print(f"p1db_in_dbm = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
