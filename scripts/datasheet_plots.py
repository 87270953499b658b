#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the run folders of one sign-off run.

Reads what `signoff run signoff/tr_switch.toml` leaves in build/signoff/tr_switch/spec: the
S-parameter curves that the sparams benches write, the compression sweep, the sequence bench's
waveforms and the table of values. Every plot names the run that it was given on the command line.
A missing run folder or file stops the script; nothing is drawn from a partial run.
"""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from measure.compression import output_dbm, sweep_files, NAME as COMPRESSION_NAME
from measure.sequence import MAIN_COLUMNS, mode_segments, path_gains, windows
from measure.tonefit import MeasureError, read_wrdata

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:green"}
RETURNS = (("1p", "-", "1 pH"), ("50p", "--", "50 pH"))


def folder(spec, bench, where):
    path = spec / bench / where
    if not path.is_dir():
        raise MeasureError(f"no run folder {path}")
    return path


def curves(path, columns):
    frequency, vectors = read_wrdata(path, columns)
    return frequency / 1e9, vectors


# PLOTS

def plot_sparams(plt, spec, label, target):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner in CORNERS:
        for ret, style, ret_label in RETURNS:
            where = f"{corner}_l_return_{ret}"
            ghz, tx = curves(folder(spec, "sparams_transmit", where) / "sparams_transmit.txt", 4)
            axes[0].plot(ghz, -tx[:, 0], style, color=COLOURS[corner], label=f"{corner}, {ret_label}")
            ghz, rx = curves(folder(spec, "sparams_receive", where) / "sparams_receive.txt", 4)
            axes[1].plot(ghz, -rx[:, 0], style, color=COLOURS[corner])
            ghz, lb = curves(folder(spec, "sparams_loopback", f"{where}_r_ant_50") / "sparams_loopback.txt", 1)
            axes[2].plot(ghz, lb[:, 0], style, color=COLOURS[corner])
    axes[0].set_title("Transmit: loss ANT-TX (dB)")
    axes[1].set_title("Receive: loss ANT-RX (dB)")
    axes[2].set_title("Loopback: gain TX-RX, ANT 50 ohm (dB)")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, alpha=0.3)
    axes[0].axhline(3.0, color="grey", lw=0.8)
    axes[1].axhline(3.0, color="grey", lw=0.8)
    axes[2].axhspan(-24, -16, color="grey", alpha=0.12)
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"S-parameters, extracted core, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_compression(plt, spec, label, target):
    figure, axis = plt.subplots(figsize=(5, 3.6))
    for corner in CORNERS:
        runs = [(power, output_dbm(path))
                for power, path in sweep_files(folder(spec, "compression", corner), COMPRESSION_NAME, "compression")]
        if not runs:
            raise MeasureError(f"no compression sweep at {corner}")
        pin, pout = np.array(runs).T
        axis.plot(pin, pin - pout, "o-", ms=3, color=COLOURS[corner], label=corner)
    axis.set_xlabel("available input power at TX (dBm)")
    axis.set_ylabel("loss ANT-TX at 10 GHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Compression, transmit, extracted core, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def receive_after_transmit(path):
    """Times from the make edge and losses ANT-RX of the first receive made after transmit."""
    time, vectors = read_wrdata(path, len(MAIN_COLUMNS))
    table = dict(zip(MAIN_COLUMNS, vectors.T))
    previous = None
    for mode, make, end in mode_segments(time, table):
        if mode == "receive" and previous == "transmit":
            stamps, losses = [], []
            for start in windows(make, end):
                gains, _, ant_amplitude = path_gains(time, table, start)
                if "ant_rx" in gains:
                    stamps.append((start + 1e-9 - make) * 1e9)
                    losses.append(-gains["ant_rx"])
            if not stamps:
                raise MeasureError(f"{path}: no receive window with its tone on")
            return np.array(stamps), np.array(losses)
        previous = mode
    raise MeasureError(f"{path}: no change from transmit to receive")


def plot_switching(plt, spec, label, target):
    figure, axis = plt.subplots(figsize=(5, 3.6))
    for corner in CORNERS:
        stamps, losses = receive_after_transmit(folder(spec, "sequence", corner) / "sequence_main.txt")
        axis.plot(stamps, losses, ".-", ms=3, color=COLOURS[corner], label=corner)
    axis.set_xlabel("time after the last gate-drive edge (ns)")
    axis.set_ylabel("loss ANT-RX (dB)")
    axis.set_xlim(0, 30)
    axis.set_ylim(2, 16)
    axis.axvline(20, color="grey", lw=0.8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Transmit to receive, extracted core, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def loopback_values(values_path):
    """Loopback gain for each corner, return and ANT load, from the run's table of values."""
    found = {}
    with open(values_path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "loopback_gain":
                continue
            words = dict(word.split("=", 1) for word in row["where"].split()[1:])
            corner = row["where"].split()[0]
            found[(corner, words["l_return"], words["r_ant"])] = float(row["value"])
    if not found:
        raise MeasureError(f"{values_path}: no loopback_gain values")
    return found


def plot_loopback(plt, values_path, label, target):
    found = loopback_values(values_path)
    cases = [("1p", "50", "1 pH, ANT 50 ohm"), ("1p", "1e6", "1 pH, ANT open"),
             ("50p", "50", "50 pH, ANT 50 ohm"), ("50p", "1e6", "50 pH, ANT open")]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for ret, load, case_label in cases:
        gains = []
        for corner in CORNERS:
            if (corner, ret, load) not in found:
                raise MeasureError(f"no loopback_gain at {corner} l_return={ret} r_ant={load}")
            gains.append(found[(corner, ret, load)])
        axis.plot(range(len(CORNERS)), gains, "o-", label=case_label)
    axis.axhspan(-24, -16, color="grey", alpha=0.15)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("loopback gain TX-RX at 10 GHz (dB)")
    axis.set_ylim(-34, -12)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Loopback gain, extracted core, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run")
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/tr_switch")
    parser.add_argument("label", help="how the plots name the run, e.g. 'sign-off run at abc1234'")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    out = Path(args.out)
    try:
        if not spec.is_dir():
            raise MeasureError(f"no spec folder in {args.run}")
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        plot_sparams(plt, spec, args.label, out / "datasheet_sparams.png")
        plot_compression(plt, spec, args.label, out / "datasheet_compression.png")
        plot_switching(plt, spec, args.label, out / "datasheet_switching.png")
        plot_loopback(plt, spec / "values.csv", args.label, out / "datasheet_loopback.png")
    except (MeasureError, OSError, KeyError, ValueError, ImportError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
