#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from measure import sequence
from measure.tonefit import MeasureError, read_wrdata, run_folder

LEVELS = ("bias", "tx_node", "ant_node", "rx_node")
MAIN_COLUMNS = sequence.MAIN_COLUMNS + LEVELS
REFERENCE_COLUMNS = sequence.REFERENCE_COLUMNS + LEVELS
EARLY = (10e-9, 15e-9, 20e-9, 25e-9)  # read in the first burst after the make edge
AT = 20e-9  # the settle rows' time after the make edge
BURST_GAP = 1e-9  # windows further apart than this belong to different bursts
EDGE = 0.2e-9  # span at each end of a window in which the source must reach its full peak


# LEVELS

def mean_level(time, values, start, stop):
    """Time-weighted mean of values over start <= t < stop."""
    first, last = np.searchsorted(time, (start, stop))
    if last - first < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    times = time[first:last]
    return float(np.trapezoid(values[first:last], times) / (times[-1] - times[0]))


def steady(time, source, start, full):
    """True when the source reaches its full peak within start <= t < start + EDGE."""
    first, last = np.searchsorted(time, (start, start + EDGE))
    return last > first and np.abs(source[first:last]).max() >= sequence.TONE_ON * full


# RECEIVE LOSS AFTER THE SWITCH

def receive_series(time, table):
    """Make time and (window end, loss, levels) of every steady ANT-tone window in the last receive."""
    segments = [segment for segment in sequence.mode_segments(time, table) if segment[0] == "receive"]
    if not segments:
        raise MeasureError("the enables never hold receive")
    _, make, end = segments[-1]
    full_tx = np.abs(table["tx_src"]).max()
    full_ant = np.abs(table["ant_src"]).max()
    if not (full_tx > 0 and full_ant > 0):
        raise MeasureError("a tone source is never on")
    series = []
    for start in sequence.windows(make, end):
        if not (steady(time, table["ant_src"], start, full_ant)
                and steady(time, table["ant_src"], start + sequence.WINDOW - EDGE, full_ant)):
            continue  # the ANT tone is off or ramps here, where the step may be coarse
        gains, tx_amplitude, ant_amplitude = sequence.path_gains(time, table, start)
        shares = (tx_amplitude / full_tx, ant_amplitude / full_ant)
        if any(sequence.TONE_OFF < share < sequence.TONE_ON for share in shares):
            continue
        if shares[1] < sequence.TONE_ON:
            continue
        levels = {name: mean_level(time, table[name], start, start + sequence.WINDOW) for name in LEVELS}
        series.append((start + sequence.WINDOW, -gains["ant_rx"], levels))
    if not series:
        raise MeasureError("no receive window with the ANT tone on")
    return make, series


def bursts(series):
    """The series split where consecutive windows lie more than BURST_GAP apart."""
    groups = [[series[0]]]
    for entry in series[1:]:
        if entry[0] - groups[-1][-1][0] > BURST_GAP:
            groups.append([])
        groups[-1].append(entry)
    return groups


def dwell(main_path, reference_path):
    time, vectors = read_wrdata(main_path, len(MAIN_COLUMNS))
    table = dict(zip(MAIN_COLUMNS, vectors.T))
    ref_time, ref_vectors = read_wrdata(reference_path, len(REFERENCE_COLUMNS))
    reference = dict(zip(REFERENCE_COLUMNS, ref_vectors.T))
    gains, _, _ = sequence.path_gains(ref_time, reference, ref_time[-1] - sequence.WINDOW)
    if "ant_rx" not in gains:
        raise MeasureError(f"{reference_path}: no tone for ant_rx")
    final = -gains["ant_rx"]
    operating_point = {name: float(reference[name][0]) for name in LEVELS}

    make, series = receive_series(time, table)
    groups = bursts(series)
    rows = []
    for after in EARLY:
        near = [entry for entry in groups[0] if abs(entry[0] - make - after) < sequence.WINDOW_STEP / 2]
        if not near:
            raise MeasureError(f"no window ends {after:g} s after the make edge")
        rows.append(near[0])
    rows.extend(group[-1] for group in groups[1:])

    return make, final, operating_point, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Receive loss and bias levels over a long dwell after a switch")
    parser.add_argument("folder", nargs="?", default=None, help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        make, final, operating_point, rows = dwell(
            folder / "settle_dwell_main.txt", folder / "settle_dwell_reference.txt")
    except MeasureError as error:
        print(f"settle_dwell: {error}", file=sys.stderr)
        return 1

    print(f"# make edge into receive at {make * 1e9:.2f} ns; reference loss {final:.4f} dB")
    print("# after_ns loss_db offset_db " + " ".join(f"{name}_mv" for name in LEVELS)
          + "   (levels as offsets from the receive operating point)")
    print("# operating point " + " ".join(f"{name} {operating_point[name]:.5f} V" for name in LEVELS))
    for stamp, loss, levels in rows:
        offsets = " ".join(f"{(levels[name] - operating_point[name]) * 1e3:8.2f}" for name in LEVELS)
        print(f"{(stamp - make) * 1e9:9.1f} {loss:8.4f} {loss - final:+8.4f} {offsets}")

    at = [entry for entry in rows if abs(entry[0] - make - AT) < sequence.WINDOW_STEP / 2][0]
    print(f"reference_loss_db = {final:.6g}")
    print(f"offset_at_20ns_db = {at[1] - final:.6g}")
    print(f"bias_offset_at_20ns_mv = {(at[2]['bias'] - operating_point['bias']) * 1e3:.6g}")
    print(f"offset_last_db = {rows[-1][1] - final:.6g}")
    print(f"bias_offset_last_mv = {(rows[-1][2]['bias'] - operating_point['bias']) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
