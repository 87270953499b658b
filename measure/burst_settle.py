#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from measure import sequence
from measure.tonefit import MeasureError, operating_points_held, read_wrdata, run_folder, settle_time

OFFSET_AT = 20e-9  # the settle rows' time after the make edge


def receive_losses(time, table, make, end, full_tx, full_ant):
    """(window end, ANT-RX loss) of every window of one receive stretch with a steady ANT tone."""
    series = [(start + sequence.WINDOW, -gains["ant_rx"])
              for start, gains, tones in sequence.steady_windows(time, table, make, end, full_tx, full_ant)
              if tones[1]]
    if not series:
        raise MeasureError(f"receive from {make:g} s has no window with the ANT tone on")
    return series


def measure(main_path, reference_path):
    time, vectors = read_wrdata(main_path, len(sequence.MAIN_COLUMNS))
    table = dict(zip(sequence.MAIN_COLUMNS, vectors.T))
    full_tx = np.abs(table["tx_src"]).max()
    full_ant = np.abs(table["ant_src"]).max()
    if not (full_tx > 0 and full_ant > 0):
        raise MeasureError("a tone source is never on")
    final = -sequence.final_gain(reference_path, "ant_rx")

    segments = sequence.mode_segments(time, table)
    switches = [(make, end) for (before, _, _), (mode, make, end) in zip(segments, segments[1:])
                if before == "transmit" and mode == "receive"]
    if not switches:
        raise MeasureError("no switch from transmit to receive was found")

    settle, offset = None, None
    for make, end in switches:
        series = receive_losses(time, table, make, end, full_tx, full_ant)
        stamps, losses = zip(*series)
        delay = settle_time(stamps, losses, final, make)
        at = [loss for stamp, loss in series if abs(stamp - make - OFFSET_AT) < sequence.WINDOW_STEP / 2]
        if not at:
            raise MeasureError(f"no receive window ends {OFFSET_AT:g} s after the make edge at {make:g} s")
        if settle is None or delay > settle:
            settle, offset = delay, at[0] - final
    return {"burst_settle_to_receive_ns": settle * 1e9, "burst_offset_at_20ns_db": offset}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Receive settling after a transmit burst")
    parser.add_argument("folder", nargs="?", default=None, help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        operating_points_held(folder, ["run.log", "sequence_burst_reference.log"])
        figures = measure(folder / "sequence_burst_main.txt", folder / "sequence_burst_reference.txt")
    except MeasureError as error:
        print(f"burst_settle: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
