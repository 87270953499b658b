#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from measure.tonefit import MeasureError, read_wrdata, run_folder

WINDOW = 1e-9  # s, the last nanosecond of the run
# s between the two windows whose levels give the drift: a body tap loaded by a
# pumped body moves with a time constant of a few hundred ns
DRIFT_SPACING = 100e-9
FIXTURES = "fixtures.txt"  # fixture list that the bench writes beside its run
RUN = "stress.txt"
NETS = ("drain", "source", "body", "deep_nwell")  # each fixture's columns, after vss


def read_fixtures(path):
    """Fixture names in the order of the run's columns."""
    try:
        names = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"cannot read the fixture list {path}: {error.strerror}") from error
    if not names:
        raise MeasureError(f"{path}: no fixtures")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a fixture is named twice")
    return names


def window_mean(time, values, start, stop):
    """Time average of values over start <= t <= stop, trapezoid rule on the run's own steps."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or time[inside][-1] - time[inside][0] < 0.9 * (stop - start):
        raise MeasureError(f"the run does not cover {start:g} to {stop:g} s")
    t, v = time[inside], values[inside]
    return np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])


def fixture_stress(time, vss, drain, source, body, deep_nwell):
    """Largest forward bias of each junction over the last window, the body level there and the drift.

    A junction's forward bias is its p side above its n side: the body above
    the drain or source, the body above the deep n-well, and the substrate
    (vss) above the deep n-well. The drift is the larger change of the body
    or deep n-well mean level between the window DRIFT_SPACING before the last
    and the last, in mV.
    """
    end = time[-1]
    if end - time[0] < DRIFT_SPACING + WINDOW:
        raise MeasureError(f"the run holds {end - time[0]:g} s, shorter than the {DRIFT_SPACING + WINDOW:g} s "
                           "of the two windows")
    last = time >= end - WINDOW
    figures = {
        "sd_forward_v": max((body - drain)[last].max(), (body - source)[last].max()),
        "pwell_forward_v": (body - deep_nwell)[last].max(),
        "deep_nwell_forward_v": (vss - deep_nwell)[last].max(),
        "body_v": window_mean(time, body, end - WINDOW, end),
        "drain_swing_v": np.ptp(drain[last]) / 2,
        "source_swing_v": np.ptp(source[last]) / 2,
    }
    earlier = end - DRIFT_SPACING
    drift = max(abs(window_mean(time, level, end - WINDOW, end) - window_mean(time, level, earlier - WINDOW, earlier))
                for level in (body, deep_nwell))
    figures["drift_mv"] = 1000 * drift
    return figures


def measure(folder):
    """Figures of each fixture of the run in folder, by fixture name."""
    folder = Path(folder)
    fixtures = read_fixtures(folder / FIXTURES)
    time, vectors = read_wrdata(folder / RUN, 1 + len(NETS) * len(fixtures))
    vss = vectors[:, 0]
    found = {}
    for index, name in enumerate(fixtures):
        nets = vectors[:, 1 + len(NETS) * index:1 + len(NETS) * (index + 1)].T
        found[name] = fixture_stress(time, vss, *nets)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Junction forward bias and body level of each fixture")
    parser.add_argument("folder", nargs="?", default=None, help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        found = measure(run_folder(args.folder))
    except MeasureError as error:
        print(f"junction_stress: {error}", file=sys.stderr)
        return 1
    for fixture, figures in found.items():
        for name, value in figures.items():
            print(f"{fixture.removeprefix('x')}_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
