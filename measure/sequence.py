#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

from measure.tonefit import (MeasureError, operating_points_held, read_wrdata, run_folder, settle_time,
                             tone_amplitudes)

TX_TONE = 10e9
ANT_TONE = 9e9
WINDOW = 1e-9
WINDOW_STEP = 0.25e-9
TONE_ON = 0.99  # share of the full source amplitude that counts as a tone on
TONE_OFF = 0.01  # share below which a tone counts as off; a window between the two is not used
TONE_PRESENT = 1e-3  # V, least available amplitude compared at all
FLOOR = 1e-12  # V, an output fitted at exactly zero

PASS_LOSS_DB = 3.0  # a through path does its job at or below this loss
BLOCK_LOSS_DB = 20.0  # a blocked path does its job at or above this loss
LOOPBACK_GAIN_DB = (-24.0, -16.0)
LOOPBACK_ERROR_AT = 20e-9

ENABLES = ("tx_series", "rx_series", "tx_shunt", "rx_shunt", "ant_shunt", "loop_tx", "loop_rx")
MODES = {
    "isolate": (0, 0, 1, 1, 0, 0, 0),
    "transmit": (1, 0, 0, 1, 0, 0, 0),
    "receive": (0, 1, 1, 0, 0, 0, 0),
    "loopback": (0, 0, 0, 0, 1, 1, 1),
}

# columns of the main table, after its time scale
MAIN_COLUMNS = ("tx_src", "ant_src", "ant", "rx") + tuple("en_" + name for name in ENABLES)
REFERENCE_COLUMNS = ("tx_src", "ant_src", "ant", "rx")


# PATH GAINS

def path_gains(time, table, start):
    """Gains in dB of TX to ANT, ANT to RX and TX to RX over one window, with the tone amplitudes."""
    first = max(np.searchsorted(time, start) - 1, 0)
    last = np.searchsorted(time, start + WINDOW) + 1
    fit = {}
    for name in REFERENCE_COLUMNS:
        fit[name] = tone_amplitudes(time[first:last], table[name][first:last], start,
                                    [ANT_TONE, TX_TONE], WINDOW)
    available_tx = fit["tx_src"][1] / 2
    available_ant = fit["ant_src"][0] / 2

    def gain(amplitude, available):
        return 20 * math.log10(max(amplitude, FLOOR) / available)

    gains = {}
    if available_tx > TONE_PRESENT:
        gains["tx_ant"] = gain(fit["ant"][1], available_tx)
        gains["tx_rx"] = gain(fit["rx"][1], available_tx)
    if available_ant > TONE_PRESENT:
        gains["ant_rx"] = gain(fit["rx"][0], available_ant)
    return gains, fit["tx_src"][1], fit["ant_src"][0]


def does_its_job(mode, gains):
    """True when every path that the mode defines passes or blocks as it should."""
    through = {"transmit": "tx_ant", "receive": "ant_rx"}.get(mode)
    blocked = {"isolate": ("tx_ant", "ant_rx"), "transmit": ("ant_rx",),
               "receive": ("tx_ant",), "loopback": ()}[mode]
    needed = set(blocked) | ({through} if through else set()) | ({"tx_rx"} if mode == "loopback" else set())
    missing = needed - set(gains)
    if missing:
        raise MeasureError(f"{mode}: no tone for {', '.join(sorted(missing))}")
    if through and -gains[through] > PASS_LOSS_DB:
        return False
    if any(-gains[path] < BLOCK_LOSS_DB for path in blocked):
        return False
    if mode == "loopback":
        low, high = LOOPBACK_GAIN_DB
        if not low <= gains["tx_rx"] <= high:
            return False
    return True


# MODE SEGMENTS

def mode_segments(time, table):
    """(mode, make time, end time) for every stretch in which the enables hold a whole mode."""
    bits = np.column_stack([table["en_" + name] for name in ENABLES])
    threshold = 0.5 * bits.max()
    if not threshold > 0:
        raise MeasureError("no enable ever rises")
    codes = [tuple(int(bit) for bit in row) for row in bits > threshold]
    names = {code: mode for mode, code in MODES.items()}

    segments = []
    current, start = None, None
    for index, code in enumerate(codes):
        mode = names.get(code)
        if mode != current:
            if current is not None:
                segments.append((current, start, time[index]))
            current, start = mode, time[index]
    if current is not None:
        segments.append((current, start, time[-1]))
    return [segment for segment in segments if segment[0] is not None]


def windows(start, stop):
    """Start times of fit windows that lie wholly within start to stop."""
    count = int(math.floor((stop - start - WINDOW) / WINDOW_STEP + 1e-9)) + 1
    return [start + index * WINDOW_STEP for index in range(max(count, 0))]


def steady_windows(time, table, start, stop, full_tx, full_ant):
    """(window start, gains, (TX tone on, ANT tone on)) of each window from start to stop where no tone ramps."""
    for begin in windows(start, stop):
        gains, tx_amplitude, ant_amplitude = path_gains(time, table, begin)
        shares = (tx_amplitude / full_tx, ant_amplitude / full_ant)
        if any(TONE_OFF < share < TONE_ON for share in shares):
            continue  # a tone ramps in this window, so neither fit is steady
        yield begin, gains, tuple(share >= TONE_ON for share in shares)


def final_gain(path, key):
    time, vectors = read_wrdata(path, len(REFERENCE_COLUMNS))
    table = dict(zip(REFERENCE_COLUMNS, vectors.T))
    gains, _, _ = path_gains(time, table, time[-1] - WINDOW)
    if key not in gains:
        raise MeasureError(f"{path}: no tone for {key}")
    return gains[key]


# FIGURES

def measure(main_path, receive_path, transmit_path):
    time, vectors = read_wrdata(main_path, len(MAIN_COLUMNS))
    table = dict(zip(MAIN_COLUMNS, vectors.T))
    full_tx = np.abs(table["tx_src"]).max()
    full_ant = np.abs(table["ant_src"]).max()
    final = {"receive": final_gain(receive_path, "ant_rx"), "transmit": final_gain(transmit_path, "tx_ant")}

    segments = mode_segments(time, table)
    if not segments:
        raise MeasureError("the enables never hold a whole mode")

    judged = {}
    settle = {}
    loopback_error = None
    previous = None
    for mode, make, end in segments:
        series = [(start + WINDOW, gains, tones)
                  for start, gains, tones in steady_windows(time, table, make, end, full_tx, full_ant)]

        both = [entry for entry in series if all(entry[2])]
        if not both:
            raise MeasureError(f"{mode} from {make:g} s has no window with both tones on")
        judged.setdefault(mode, []).append(does_its_job(mode, both[-1][1]))

        key = {"receive": "ant_rx", "transmit": "tx_ant"}.get(mode)
        tone = {"receive": 1, "transmit": 0}.get(mode)
        if key and previous in ("receive", "transmit", "loopback") and previous != mode:
            lit = [(stamp, -gains[key]) for stamp, gains, tones in series if tones[tone]]
            if previous == "loopback":
                at = [loss for stamp, loss in lit if abs(stamp - make - LOOPBACK_ERROR_AT) < WINDOW_STEP / 2]
                if not at:
                    raise MeasureError(f"no {mode} window ends {LOOPBACK_ERROR_AT:g} s after the make edge")
                loopback_error = abs(at[0] + final[mode])
            else:
                if not lit:
                    raise MeasureError(f"{mode} from {make:g} s has no window with its tone on")
                stamps, losses = zip(*lit)
                delay = settle_time(stamps, losses, -final[mode], make)
                settle[mode] = max(delay, settle.get(mode, 0.0))
        previous = mode

    for mode in ("receive", "transmit"):
        if mode not in settle:
            raise MeasureError(f"no switch into {mode} from the other direction was found")
    if loopback_error is None:
        raise MeasureError("no switch from loopback to transmit was found")

    return {
        "modes_correct": sum(1 for results in judged.values() if all(results)),
        "settle_to_receive_ns": settle["receive"] * 1e9,
        "settle_to_transmit_ns": settle["transmit"] * 1e9,
        "settle_from_loopback_error_db": loopback_error,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mode and settling figures of the sequence bench")
    parser.add_argument("folder", nargs="?", default=None, help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        operating_points_held(folder, ["run.log", "reference_receive.log", "reference_transmit.log"])
        figures = measure(folder / "sequence_main.txt", folder / "sequence_ref_receive.txt",
                          folder / "sequence_ref_transmit.txt")
    except MeasureError as error:
        print(f"sequence: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
