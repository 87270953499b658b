#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SMALL_SIGNAL_POINTS = 3  # lowest input powers averaged for the small-signal gain
SAMPLES_PER_PERIOD = 10  # coarsest sampling that a fit accepts


class MeasureError(ValueError):
    pass


class NoCompression(MeasureError):
    """The sweep never lost 1 dB of gain."""


# TONE FIT

def tone_amplitudes(t, v, start, freqs, window=1e-9):
    """Peak amplitude of each tone in freqs over start <= t < start + window.

    DC plus a sine and a cosine per tone are fitted by least squares to the
    samples themselves, so the adaptive time step of a transient run needs no
    interpolation. Each sample is weighted by the time it stands for
    (trapezoid rule), which makes the fit the continuous-time projection over
    the window rather than one biased towards densely sampled edges.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or value is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not in increasing order")
    if freqs.size == 0 or np.any(freqs <= 0) or len(set(freqs)) != freqs.size:
        raise MeasureError("frequencies must be positive and distinct")
    if not window > 0:
        raise MeasureError("window must be positive")

    stop = start + window
    inside = (t >= start) & (t < stop)
    times = t[inside]
    values = v[inside]

    # Gaps longer than a tenth of the shortest period, edges included, mean
    # the run was not stepped finely enough for the tones.
    limit = 1.0 / (SAMPLES_PER_PERIOD * freqs.max())
    if times.size < 2 * freqs.size + 2:
        raise MeasureError(f"{times.size} samples in the window from {start:g} s")
    gaps = np.diff(np.concatenate(([start], times, [stop])))
    if gaps.max() > limit:
        raise MeasureError(f"sample gap of {gaps.max():g} s in the window from {start:g} s, limit {limit:g} s")

    steps = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    root = np.sqrt(weights)

    phase = 2 * math.pi * np.outer(times - start, freqs)
    basis = np.column_stack([np.ones_like(times), np.cos(phase), np.sin(phase)])
    solution, _, _, singular = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    if singular.min() < 1e-6 * singular.max():
        raise MeasureError("tones cannot be separated in this window")
    cosine = solution[1:1 + freqs.size]
    sine = solution[1 + freqs.size:]
    return np.hypot(cosine, sine)


# SETTLING

def settle_time(times, loss_db, final_db, start, tolerance_db=0.1):
    """Delay after start at which the loss enters, and then stays within, the tolerance band.

    times are the end times of the fit windows. The entry is interpolated
    linearly between the last window outside the band and the next one. When
    every window after start is already inside, the first of them is returned.
    """
    times = np.asarray(times, dtype=float)
    loss_db = np.asarray(loss_db, dtype=float)
    if times.shape != loss_db.shape or times.ndim != 1:
        raise MeasureError("times and losses must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(loss_db)) and math.isfinite(final_db)):
        raise MeasureError("time or loss is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("window times are not strictly increasing")
    if not tolerance_db > 0:
        raise MeasureError("tolerance must be positive")

    after = times > start
    if not np.any(after):
        raise MeasureError(f"no window ends after {start:g} s")
    times = times[after]
    error = loss_db[after] - final_db
    outside = np.abs(error) > tolerance_db
    if outside[-1]:
        raise MeasureError(f"loss never settles within {tolerance_db:g} dB of {final_db:g} dB")
    if not np.any(outside):
        return times[0] - start

    last = np.nonzero(outside)[0][-1]
    edge = math.copysign(tolerance_db, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


# COMPRESSION

def p1db(pin_dbm, pout_dbm):
    """Input power at which the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the mean gain of the SMALL_SIGNAL_POINTS lowest
    input powers. The first crossing of the 1 dB line is interpolated linearly.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1:
        raise MeasureError("input and output power must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasureError("power is not finite")
    if pin.size <= SMALL_SIGNAL_POINTS:
        raise MeasureError(f"{pin.size} sweep points, more than {SMALL_SIGNAL_POINTS} are needed")

    order = np.argsort(pin, kind="stable")
    pin = pin[order]
    gain = pout[order] - pin
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input powers repeat")

    small_signal = gain[:SMALL_SIGNAL_POINTS].mean()
    deficit = small_signal - gain
    below = np.nonzero(deficit >= 1.0)[0]
    if below.size == 0:
        raise NoCompression(f"gain falls at most {deficit.max():.3f} dB, never 1 dB")
    first = below[0]
    if first < SMALL_SIGNAL_POINTS:
        raise MeasureError("gain is already compressed within the small-signal points")
    fraction = (1.0 - deficit[first - 1]) / (deficit[first] - deficit[first - 1])
    return pin[first - 1] + fraction * (pin[first] - pin[first - 1])


# WRDATA TABLES

def read_wrdata(path, vectors=None):
    """Scale and vectors of an ngspice wrdata table.

    wrdata writes the scale before every vector, so a row holds pairs of
    (time, value). Every scale column of a row must agree.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a numeric row: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if len(row) % 2 or (rows and len(row) != len(rows[0])):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected "
                               f"{len(rows[0]) if rows else 'an even number'}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")

    table = np.array(rows)
    found = table.shape[1] // 2
    if vectors is not None and found != vectors:
        raise MeasureError(f"{path}: {found} vectors, expected {vectors}")
    scale = table[:, 0]
    if np.any(table[:, 0::2] != scale[:, None]):
        raise MeasureError(f"{path}: scale columns differ, not a wrdata table")
    return scale, table[:, 1::2]


def run_folder(folder=None):
    """The run folder of a post script: the one given, else $SIGNOFF_DIR."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


# ngspice's words when an operating point fails and it starts the transient
# from a transient operating point instead, with no error: the run then starts
# from levels that the circuit does not hold.
TRANSIENT_OP = "Transient op started"


def operating_points_held(folder, logs):
    """Fail when a simulation log of the run is missing or shows a failed operating point.

    logs names the ngspice logs of the run folder that a bench's figures come
    from (its run.log and the logs of the runs it starts itself).
    """
    for name in logs:
        path = Path(folder) / name
        if not path.is_file():
            raise MeasureError(f"{path}: no simulation log")
        if TRANSIENT_OP in path.read_text(errors="replace"):
            raise MeasureError(f"{path}: the operating point failed and ngspice fell back to a transient one")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Amplitude of each tone in each vector of an ngspice wrdata table")
    parser.add_argument("table")
    parser.add_argument("--vectors", type=int, required=True, help="vectors the table must hold")
    parser.add_argument("--freq", type=float, action="append", required=True, help="tone in Hz, repeatable")
    parser.add_argument("--start", type=float, action="append", required=True, help="window start in s, repeatable")
    parser.add_argument("--window", type=float, default=1e-9, help="window length in s")
    args = parser.parse_args(argv)

    try:
        time, vectors = read_wrdata(args.table, args.vectors)
        rows = []
        for start in args.start:
            for index in range(vectors.shape[1]):
                amplitudes = tone_amplitudes(time, vectors[:, index], start, args.freq, args.window)
                rows.append((start, index + 1, amplitudes))
    except MeasureError as error:
        print(f"tonefit: {error}", file=sys.stderr)
        return 1

    print("# start_s vector " + " ".join(f"amplitude_at_{freq:g}_hz" for freq in args.freq))
    for start, index, amplitudes in rows:
        print(f"{start:.6e} {index} " + " ".join(f"{value:.6e}" for value in amplitudes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
