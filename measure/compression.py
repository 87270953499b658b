#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.tonefit import (MeasureError, NoCompression, operating_points_held, p1db, read_wrdata, run_folder,
                             tone_amplitudes)

TONE = 10e9
WINDOW = 1e-9
LOAD = 50.0
NAME = re.compile(r"compression_(-?\d+(?:\.\d+)?)\.txt")
STRESS_NAME = re.compile(r"stress_(-?\d+(?:\.\d+)?)\.txt")
JUNCTIONS = "junctions.txt"  # junction list that the bench writes beside its runs
FORWARD_LIMIT = 0.5  # V of forward bias on a drain or source junction
OXIDE_LIMIT = 3.3  # V across a gate oxide, the process maximum
# A body pumped through its drive's feed settles within 20 mV in 20 ns at
# slow_hot (xschem/body_drive.sch), so a run is at least that long, and the
# drift of each figure's runs over their last DRIFT_SPAN is printed.
LEAST_RUN = 20e-9
DRIFT_SPAN = 5e-9

# SWEEP PLAN
SMALL_SIGNAL_DBM = (-10, -5, 0)
COARSE_DBM = (12, 18, 24)
COARSE_STEP = 6  # dB, above the coarse powers until every limit is reached
TOP_DBM = 30
FINE_STEP = 1  # dB, the widest sweep interval that may hold a figure


def output_dbm(path):
    """Power of the fundamental into the ANT load over the last window of one run."""
    time, output = read_output(path)
    return window_dbm(path, time, output, time[-1])


def read_output(path):
    """Time and ANT output of one run, which must be long enough for its bodies to settle."""
    time, vectors = read_wrdata(path, 1)
    long_enough(path, time)
    return time, vectors[:, 0]


def window_dbm(path, time, output, end):
    """Power of the fundamental into the ANT load over the window that ends at end."""
    amplitude = tone_amplitudes(time, output, end - WINDOW, [TONE], WINDOW)[0]
    if not amplitude > 0:
        raise MeasureError(f"{path}: no output tone")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def long_enough(path, time):
    """Fail a run too short for a pumped body to settle."""
    if time[-1] - time[0] < LEAST_RUN * (1 - 1e-6):
        raise MeasureError(f"{path}: a run of {1e9 * (time[-1] - time[0]):.3g} ns, shorter than the "
                           f"{1e9 * LEAST_RUN:g} ns in which a pumped body settles")


def output_drift_db(path):
    """Change of the output power over the last DRIFT_SPAN of one run."""
    time, output = read_output(path)
    return window_dbm(path, time, output, time[-1]) - window_dbm(path, time, output, time[-1] - DRIFT_SPAN)


def measure(folder):
    """Input 1 dB compression point of the sweep in folder, and whether it is only a bound."""
    runs = [(power, output_dbm(path)) for power, path in sweep_files(folder, NAME, "compression")]
    if not runs:
        raise MeasureError(f"no compression runs in {folder}")
    pin, pout = zip(*runs)
    try:
        return p1db(pin, pout), False
    except NoCompression:
        # A sweep that never loses 1 dB proves the point is above its top.
        return max(pin), True


# JUNCTION AND OXIDE

def read_junctions(path):
    """(node, body) pairs of a junction list: the n side of each junction, then its body net."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"cannot read the junction list {path}: {error.strerror}") from error
    if not words:
        raise MeasureError(f"{path}: no junctions")
    if len(words) % 2:
        raise MeasureError(f"{path}: {len(words)} nets, so {words[-1]} has no body")
    pairs = list(zip(words[0::2], words[1::2]))
    for node, body in pairs:
        if node == body:
            raise MeasureError(f"{path}: {node} is named as its own body")
    return pairs


def junction_peaks(path, junctions):
    """Largest oxide voltage, and largest forward bias of each junction, over the last window of one run.

    The run holds the oxide voltage, then the node and the body of each
    junction in the order of junctions. A junction is forward-biased by its
    body above its node, whatever the level of vss.
    """
    time, vectors = read_wrdata(path, 1 + 2 * len(junctions))
    long_enough(path, time)
    inside = time >= time[-1] - WINDOW
    if inside.sum() < 2:
        raise MeasureError(f"{path}: fewer than two points in the last {WINDOW:g} s")
    window = vectors[inside]
    forward = window[:, 2::2] - window[:, 1::2]
    return window[:, 0].max(), forward.max(axis=0)


def body_drift_mv(path, junctions):
    """Largest change of a body's mean level over the last DRIFT_SPAN of one run, in mV."""
    time, vectors = read_wrdata(path, 1 + 2 * len(junctions))
    long_enough(path, time)
    last = time >= time[-1] - WINDOW
    earlier = (time >= time[-1] - DRIFT_SPAN - WINDOW) & (time < time[-1] - DRIFT_SPAN)
    if last.sum() < 2 or earlier.sum() < 2:
        raise MeasureError(f"{path}: fewer than two points in a window")
    bodies = vectors[:, 2::2]
    return 1000 * np.abs(bodies[last].mean(axis=0) - bodies[earlier].mean(axis=0)).max()


def peak_stress(path, junctions):
    """Largest junction forward bias and largest oxide voltage over the last window of one run."""
    oxide, forward = junction_peaks(path, junctions)
    return forward.max(), oxide


def first_crossing(pin_dbm, peaks, limit):
    """Lowest input power at which peaks reaches limit, linear between sweep points; None if never."""
    pin = np.asarray(pin_dbm, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if pin.shape != peaks.shape or pin.ndim != 1 or pin.size < 2:
        raise MeasureError("input powers and peaks must be one-dimensional, equal and at least two")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(peaks))):
        raise MeasureError("power or peak is not finite")
    order = np.argsort(pin, kind="stable")
    pin, peaks = pin[order], peaks[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input powers repeat")
    reached = np.nonzero(peaks >= limit)[0]
    if reached.size == 0:
        return None
    first = reached[0]
    if first == 0:
        raise MeasureError(f"{limit:g} V is reached already at the lowest input power, {pin[0]:g} dBm")
    fraction = (limit - peaks[first - 1]) / (peaks[first] - peaks[first - 1])
    return pin[first - 1] + fraction * (pin[first] - pin[first - 1])


def sweep_files(folder, pattern, prefix):
    """Input power and path of each run file of one kind, in order of power."""
    runs = []
    for path in sorted(Path(folder).glob(f"{prefix}_*.txt")):
        match = pattern.fullmatch(path.name)
        if not match:
            raise MeasureError(f"{path.name}: input power not in the name")
        runs.append((float(match.group(1)), path))
    return sorted(runs)


def measure_stress(folder, powers):
    """Input powers of first 0.5 V junction forward bias and first 3.3 V oxide, each with a bound flag.

    Every power of the compression sweep must have its stress file, and the
    folder the junction list that names the columns of each. A limit
    that the sweep never reaches gives the top of the sweep as a lower bound.
    """
    runs = sweep_files(folder, STRESS_NAME, "stress")
    found = [power for power, _ in runs]
    if sorted(found) != sorted(powers):
        missing = sorted(set(powers) - set(found))
        raise MeasureError(f"stress files do not match the sweep, missing {missing or 'none'}, "
                           f"{len(found)} found for {len(powers)} points")
    junctions = read_junctions(Path(folder) / JUNCTIONS)
    peaks = np.array([peak_stress(path, junctions) for _, path in runs])
    results = {}
    for name, column, limit in (("junction", 0, FORWARD_LIMIT), ("oxide", 1, OXIDE_LIMIT)):
        power = first_crossing(found, peaks[:, column], limit)
        results[name] = (max(found), True) if power is None else (power, False)
    return results


# SWEEP PLAN

def interval_width(powers, power):
    """Width of the sweep interval that holds power, 0 at a sweep point."""
    powers = np.unique(np.asarray(powers, dtype=float))
    if power in powers:
        return 0.0
    above = np.searchsorted(powers, power)
    if above == 0 or above == powers.size:
        raise MeasureError(f"{power:g} dBm lies outside the sweep")
    return powers[above] - powers[above - 1]


def estimates(folder):
    """Powers swept so far, and each figure from them as (power, bound) by name."""
    powers = [power for power, _ in sweep_files(folder, NAME, "compression")]
    return powers, {"p1db": measure(folder), **measure_stress(folder, powers)}


def drifts(folder, rated_dbm):
    """Worst output drift in dB and body drift in mV over the last DRIFT_SPAN, of the runs that set the figures.

    Those are the runs up to the first at or above the rated power, between
    which the lowest figure is interpolated.
    """
    runs = sweep_files(folder, NAME, "compression")
    stress = dict(sweep_files(folder, STRESS_NAME, "stress"))
    top = min((power for power, _ in runs if power >= rated_dbm), default=max(power for power, _ in runs))
    junctions = read_junctions(Path(folder) / JUNCTIONS)
    chosen = [(power, path) for power, path in runs if power <= top]
    gain = max(abs(output_drift_db(path)) for _, path in chosen)
    body = max(body_drift_mv(stress[power], junctions) for power, _ in chosen)
    return gain, body


def plan(folder):
    """Input powers of the next pass of the sweep, empty once the sweep is complete.

    The first pass holds the small-signal and coarse powers. Each later pass
    raises the top by COARSE_STEP, up to TOP_DBM, while a limit is unreached,
    and adds the 1 dB steps either side of each figure that lies in a wider
    interval. A figure is then interpolated between runs at most 1 dB apart,
    as in a sweep with 1 dB steps throughout.
    """
    first = sorted(set(SMALL_SIGNAL_DBM + COARSE_DBM) - {power for power, _ in sweep_files(folder, NAME, "compression")})
    if first:
        return first
    powers, found = estimates(folder)
    top = max(powers)
    wanted = set()
    for power, bound in found.values():
        if bound:
            if top < TOP_DBM:
                wanted.add(min(top + COARSE_STEP, TOP_DBM))
        elif interval_width(powers, power) > FINE_STEP:
            below, above = neighbours(powers, power)
            step = math.floor(power / FINE_STEP) * FINE_STEP
            wanted.update(candidate for candidate in (step, step + FINE_STEP) if below < candidate < above)
    return sorted(wanted)


def neighbours(powers, power):
    """The sweep powers just below and just above power."""
    return max(known for known in powers if known < power), min(known for known in powers if known > power)


def write_plan(folder, path):
    """Write the next pass as an ngspice script that sets the list sweep.

    The first line marks a script, which source runs without loading it as a
    circuit in place of the bench's own.
    """
    powers = plan(folder)
    words = " ".join(f"{power:g}" for power in powers)
    Path(path).write_text(f"*ng_script\n.control\nset sweep = ( {words} )\n.endc\n")
    return powers


def unfinished(powers, found):
    """Why the sweep is not complete, or an empty list."""
    words = []
    missing = sorted(set(SMALL_SIGNAL_DBM + COARSE_DBM) - set(powers))
    if missing:
        words.append(f"no runs at {' '.join(f'{power:g}' for power in missing)} dBm of the first pass")
    for name, (power, bound) in found.items():
        if bound and power < TOP_DBM:
            words.append(f"{name} is not reached up to {power:g} dBm, below the top of {TOP_DBM:g} dBm")
        elif not bound and interval_width(powers, power) > FINE_STEP:
            below, above = neighbours(powers, power)
            words.append(f"{name} at {power:.2f} dBm lies between runs at {below:g} and {above:g} dBm, "
                         f"more than {FINE_STEP:g} dB apart")
    return words


# FIGURES

def report(p1db_dbm, p1db_bound, stress, drift=None):
    """Print the figures, each bound with a line on stderr, and the rated power as the lowest of the three.

    drift is the worst output drift (dB) and body drift (mV) of the runs that set them.
    """
    if p1db_bound:
        print(f"compression: no 1 dB compression up to {p1db_dbm:g} dBm, printed as a lower bound",
              file=sys.stderr)
    words = {"junction": f"junction forward bias of {FORWARD_LIMIT:g} V",
             "oxide": f"{OXIDE_LIMIT:g} V across a gate oxide"}
    for name, (power, bound) in stress.items():
        if bound:
            print(f"compression: no {words[name]} up to {power:g} dBm, printed as a lower bound",
                  file=sys.stderr)
    rated = min(p1db_dbm, stress["junction"][0], stress["oxide"][0])
    print(f"p1db_in_dbm = {p1db_dbm:.4g}")
    print(f"p_junction_dbm = {stress['junction'][0]:.4g}")
    print(f"p_oxide_dbm = {stress['oxide'][0]:.4g}")
    print(f"p_max_in_dbm = {rated:.4g}")
    if drift is not None:
        print(f"gain_drift_db = {drift[0]:.4g}")
        print(f"body_drift_mv = {drift[1]:.4g}")
    return rated


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compression point and stress powers of the compression bench")
    parser.add_argument("folder", nargs="?", default=None, help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--plan", metavar="FILE", help="write the next pass of the sweep to FILE instead")
    args = parser.parse_args(argv)
    if args.plan:
        # The deck runs this between passes, so its messages land in the ngspice log,
        # where a line that starts with Error voids the run.
        try:
            powers = write_plan(run_folder(args.folder), args.plan)
        except MeasureError as error:
            print(f"Error: compression plan: {error}")
            return 1
        if powers:
            print(f"compression plan: {len(powers)} run{'s' * (len(powers) > 1)} at "
                  f"{' '.join(f'{power:g}' for power in powers)} dBm")
        else:
            print("compression plan: sweep resolved")
        return 0
    try:
        operating_points_held(run_folder(args.folder), ["run.log"])
        powers, found = estimates(run_folder(args.folder))
        gaps = unfinished(powers, found)
        if gaps:
            raise MeasureError("sweep not complete: " + "; ".join(gaps))
        rated = min(power for power, _ in found.values())
        drift = drifts(run_folder(args.folder), rated)
    except MeasureError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    report(*found.pop("p1db"), found, drift)
    return 0


if __name__ == "__main__":
    sys.exit(main())
