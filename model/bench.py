#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import bodies, feeds
from measure.compression import window_dbm
from measure.tonefit import MeasureError, read_wrdata, settle_time, tone_amplitudes

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "tr_switch_model.sv"
DRIVER = ROOT / "model" / "tr_switch_model_driver.sv"
TOP_LEVEL = ROOT / "spice" / "tr_switch.spice"
# The drawn core, which the run's netlist brings, simulated from its
# schematic or its extraction; the top level's other SPICE levels (the wells'
# junctions, the estimated wires) are included from the project.
CORE = "rf_core.spice"
# The body tap's netlist, whose divider ratio starts every on body, as the
# benches' nodesets (make feeds) do.
TAP = ROOT / "build" / "xschem" / "body_tap.spice"

FREQUENCY = 10e9
Z0 = 50.0
# The locked 1 pH return, in the block decks and the whole-switch deck alike.
# Each block copy has its own return, which a shared 50 pH would couple. The
# shunt returns' own ground, vss_rf, has a return of its own, as vss.
RETURN = "1p"
# Transients take the 50 pH of the compression and sequence benches, damped by
# 100 ohm as there, or a run can stall on vss.
TRANSIENT_RETURN = ("50p", "100")
GROUNDS = ("vss", "vss_rf")
BIAS_OPEN = "1e12"  # port series resistor while the operating point is found
BIAS_SHORT = "1e-3"  # the same resistor during the S-parameter run

ENABLES = ("tx_series", "rx_series", "tx_shunt", "rx_shunt", "ant_shunt", "loop_tx", "loop_rx")
# Enable patterns of the sequencer, in the order of ENABLES
MODES = {
    "isolate": "0011000",
    "transmit": "1001000",
    "receive": "0110000",
    "loopback": "0000111",
}
PATHS = ("tx_ant", "ant_rx", "tx_rx")
PORTS = ("tx", "ant", "rx")

# COMPRESSION RUNS
P1DB_SMALL_DBM = 0.0  # small-signal reference run
P1DB_COARSE_DBM = (20.0, 24.0, 28.0, 32.0)  # stepped until 1 dB is lost
P1DB_HALVINGS = 2  # of the bracket, to 1 dB
# 50 points a period, the last 1 ns fitted. The compression bench runs 20 ns,
# so that a pumped body settles; the model's P1dB is taken from 3 ns runs,
# which leave the bodies' pumping out, to keep the bench short.
P1DB_RUN = "tran 1p 3n 0 2p"

# SWITCHING RUN
# Receive, then the break (every enable low), two 200 MHz clocks of dead time
# as the sequencer's default, then the make edge into transmit.
BREAK_AT = 1e-9
DEAD_TIME = 10e-9
MAKE_AT = BREAK_AT + DEAD_TIME
SETTLE_SPAN = 30e-9  # simulated after the make edge
EDGE = 100e-12
TONE_AMPLITUDE = 0.2  # V at the open source, -14 dBm available
SETTLE_STEP = "5p"
SETTLE_WINDOW = 0.5e-9  # five periods of the tone
SETTLE_WINDOW_STEP = 0.1e-9
COARSE_BAND_DB = 1.0
FINE_BAND_DB = 0.1

X_1DB = 0.6124647  # root of tanh(x) / x = 10^(-1/20)
MODEL_AMPLITUDE = 0.01  # V peak at TX in the Icarus run, -30 dBm
# The model ships with the parameters of this corner as its defaults.
DEFAULTS_CORNER = "tt"


class BenchError(RuntimeError):
    pass


# TWO-PORTS

def s_to_abcd(s, z0=Z0):
    """ABCD matrix of a two-port from its S-matrix at reference impedance z0."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    if abs(s21) == 0:
        raise MeasureError("S21 is zero, the two-port has no ABCD matrix")
    return np.array([
        [((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21),
         z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)],
        [((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0),
         ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)],
    ], dtype=complex)


def abcd_to_s(m, z0=Z0):
    """S-matrix at reference impedance z0 of a two-port from its ABCD matrix."""
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    total = a + b / z0 + c * z0 + d
    return np.array([
        [(a + b / z0 - c * z0 - d) / total, 2 * (a * d - b * c) / total],
        [2 / total, (-a + b / z0 - c * z0 + d) / total],
    ], dtype=complex)


def cascade(*blocks):
    """S-matrix of two-ports in a chain, each given by its S-matrix, first block at port 1."""
    if not blocks:
        raise MeasureError("no two-port to cascade")
    chain = np.eye(2, dtype=complex)
    for s in blocks:
        s = np.asarray(s, dtype=complex)
        if s.shape != (2, 2) or not np.all(np.isfinite(s)):
            raise MeasureError("a two-port must be a finite 2 x 2 S-matrix")
        chain = chain @ s_to_abcd(s)
    return abcd_to_s(chain)


def reverse(s):
    """The same two-port seen from its other end."""
    return np.asarray(s, dtype=complex)[::-1, ::-1]


def attenuator(loss_db, z0=Z0):
    """S-matrix of a matched attenuator, for tests and checks."""
    through = 10 ** (-loss_db / 20)
    return np.array([[0, through], [through, 0]], dtype=complex)


def line(phase, z=Z0, z0=Z0):
    """S-matrix of a lossless line of impedance z and electrical length phase (radians)."""
    m = np.array([[math.cos(phase), 1j * z * math.sin(phase)],
                  [1j * math.sin(phase) / z, math.cos(phase)]], dtype=complex)
    return abcd_to_s(m, z0)


def db(value):
    return 20 * math.log10(abs(value))


# COMPRESSION

def p1db_from_sweep(pin_dbm, pout_dbm, small_signal_dbm):
    """Input power at which the gain is 1 dB below that of the run at small_signal_dbm.

    The first crossing of the 1 dB line above the small-signal run is
    interpolated linearly in dB. None when the sweep never loses 1 dB.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1 or pin.size < 2:
        raise MeasureError("input and output power must be one-dimensional, equal and at least two")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasureError("power is not finite")
    order = np.argsort(pin, kind="stable")
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input powers repeat")
    if pin[0] != small_signal_dbm:
        raise MeasureError(f"the lowest input power is {pin[0]:g} dBm, not the small-signal {small_signal_dbm:g} dBm")
    deficit = (pout[0] - pin[0]) - (pout - pin)
    below = np.nonzero(deficit >= 1.0)[0]
    if below.size == 0:
        return None
    first = below[0]
    if first == 0:
        raise MeasureError("the small-signal run is itself compressed")
    fraction = (1.0 - deficit[first - 1]) / (deficit[first] - deficit[first - 1])
    return pin[first - 1] + fraction * (pin[first] - pin[first - 1])


def amplitude_of_dbm(power_dbm, z0=Z0):
    """Peak amplitude of a wave of power_dbm across z0."""
    return math.sqrt(2 * z0 * 1e-3 * 10 ** (power_dbm / 10))


def dbm_of_amplitude(amplitude, z0=Z0):
    if not amplitude > 0:
        raise MeasureError("amplitude must be positive")
    return 10 * math.log10(amplitude ** 2 / (2 * z0) / 1e-3)


def tanh_path(gain, p1db_dbm, amplitude):
    """The model's compressed output: a_sat tanh(g in / a_sat), a_sat = g in_1db / X_1DB."""
    a_sat = gain * amplitude_of_dbm(p1db_dbm) / X_1DB
    return a_sat * np.tanh(gain * np.asarray(amplitude, dtype=float) / a_sat)


# SETTLING

def band_residual(level_db, initial, final):
    """Share of the step still to go when the gain is level_db from final."""
    if not (initial > 0 and final > 0) or initial == final:
        raise MeasureError("initial and final gain must be positive and differ")
    if initial < final:
        return final * (1 - 10 ** (-level_db / 20)) / (final - initial)
    return final * (10 ** (level_db / 20) - 1) / (initial - final)


def first_order_fit(times, gains, edge, initial, final):
    """Delay and time constant of a delayed exponential through two points of a response.

    The points are the entries into the 1 dB and the 0.1 dB bands around the
    final gain. A run that ends between the two bands takes its last window as
    the second point. A response faster than first order from the edge gives a
    delay of zero, with the time constant through the second point alone.
    """
    times = np.asarray(times, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if times.shape != gains.shape or times.ndim != 1 or times.size < 2:
        raise MeasureError("times and gains must be one-dimensional, equal and at least two")
    if not (np.all(np.isfinite(gains)) and np.all(gains > 0)):
        raise MeasureError("gains must be finite and positive")
    loss = -20 * np.log10(gains)
    final_loss = -db(final)
    coarse = settle_time(times, loss, final_loss, edge, COARSE_BAND_DB)
    try:
        fine = settle_time(times, loss, final_loss, edge, FINE_BAND_DB)
        fine_level = FINE_BAND_DB
    except MeasureError:
        fine = times[-1] - edge
        fine_level = abs(loss[-1] - final_loss)
        if fine_level > COARSE_BAND_DB / 2:
            raise MeasureError(f"the response ends {fine_level:.3f} dB from final, "
                               f"too far for a time constant") from None
    coarse_residual = band_residual(COARSE_BAND_DB, initial, final)
    fine_residual = band_residual(fine_level, initial, final)
    if not fine > coarse or not coarse_residual > fine_residual or not coarse_residual < 1:
        raise MeasureError("the response does not fall through the bands in order")
    tau = (fine - coarse) / math.log(coarse_residual / fine_residual)
    delay = coarse - tau * math.log(1 / coarse_residual)
    if delay < 0:
        delay = 0.0
        tau = fine / math.log(1 / fine_residual)
    return delay, tau


def window_gains(time, source, output, start, stop):
    """Gain |S21| over sliding windows: output tone over the available tone, at window centres."""
    centres, gains = [], []
    begin = start
    while begin + SETTLE_WINDOW <= stop + 1e-15:
        available = tone_amplitudes(time, source, begin, [FREQUENCY], SETTLE_WINDOW)[0] / 2
        if not available > 0:
            raise MeasureError(f"no source tone in the window from {begin:g} s")
        gains.append(tone_amplitudes(time, output, begin, [FREQUENCY], SETTLE_WINDOW)[0] / available)
        centres.append(begin + SETTLE_WINDOW / 2)
        begin += SETTLE_WINDOW_STEP
    if not gains:
        raise MeasureError(f"no window fits between {start:g} s and {stop:g} s")
    return np.array(centres), np.array(gains)


def worst_error(cascaded, transistors):
    """Largest |S21| difference in dB between two sets of path gains, and its (mode, path)."""
    if not cascaded or sorted(cascaded) != sorted(transistors):
        raise MeasureError("the two sets of path gains differ in their paths")
    errors = {key: abs(db(cascaded[key]) - db(transistors[key])) for key in cascaded}
    key = max(errors, key=errors.get)
    return errors[key], key


# NGSPICE OUTPUT

COMPLEX_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*$")
REAL_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
# A failed operating point from which ngspice goes on with a transient one is
# an error too: the run would start from levels the circuit does not hold.
ERROR_LINE = re.compile(r"^\s*(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*transient op started)", re.I)


def check_log(text, name):
    """Raise on any error line of an ngspice log."""
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            raise BenchError(f"{name}: {line.strip()}")


def read_printed(text, names, pattern, value_of):
    """Values of the named figures that a log prints once each, matched by pattern.

    value_of turns the pattern's number groups into a value; a value that is
    not a number or not finite fails, as does a name printed twice or not at all.
    """
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} is printed twice")
            try:
                value = value_of(*(float(group) for group in match.groups()[1:]))
            except ValueError:
                raise MeasureError(f"{match.group(1)}: not a number: {line.strip()!r}") from None
            if not cmath.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return found


def read_complex(text, names):
    """Values of the named complex vectors that a log prints once each as name = re,im."""
    return read_printed(text, names, COMPLEX_LINE, complex)


def read_real(text, names):
    """Values of the named figures that a log prints once each as name = value."""
    return read_printed(text, names, REAL_LINE, float)


def s_matrix(values, prefix, first, second):
    """Two-port S-matrix between ports first and second of one .sp run."""
    pick = lambda i, j: values[f"{prefix}s_{i}_{j}"]
    return np.array([[pick(first, first), pick(first, second)],
                     [pick(second, first), pick(second, second)]], dtype=complex)


# NETLISTS

def top_level(path=TOP_LEVEL):
    """The switch's top level without its includes, and its port matches.

    Each match is (instance, port, node, subcircuit). The core block of the
    model is this top level less these three instances.
    """
    text = Path(path).read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    matches = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("xmatch_"):
            if len(fields) != 5:
                raise BenchError(f"{path}: port match not as 'x port node vss subckt': {line}")
            instance, port, node, _, subckt = fields
            matches[port] = (instance, port, node, subckt)
    if sorted(matches) != sorted(PORTS):
        raise BenchError(f"{path}: port matches found at {sorted(matches)}, expected {list(PORTS)}")
    return lines, matches


def supplies(lines):
    """The supply and ground pins of tr_switch, in its order: those after its ports and enables."""
    header, inside = [], False
    for line in lines:
        if line.lower().startswith(".subckt tr_switch"):
            header, inside = line.split()[2:], True
        elif inside and line.startswith("+"):
            header += line[1:].split()
        elif inside:
            break
    if not inside:
        raise BenchError("no .subckt tr_switch in the top level")
    expected = [*PORTS, *("en_" + name for name in ENABLES)]
    if header[:len(expected)] != expected:
        raise BenchError(f"tr_switch pins start {' '.join(header[:len(expected)])}, not {' '.join(expected)}")
    rest = header[len(expected):]
    if not {"vdd", "vdd_logic", *GROUNDS} <= set(rest):
        raise BenchError(f"tr_switch supplies are {' '.join(rest)}, without vdd, vdd_logic or {' or '.join(GROUNDS)}")
    return rest


def core_block(lines, matches):
    """Subcircuit core_block: the top level less its port matches, with the core nodes as ports."""
    nodes = [matches[port][2] for port in PORTS]
    pins = supplies(lines)
    body, inside, header_done = [], False, False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt tr_switch"):
            inside = True
            continue
        if inside and not header_done:
            if line.startswith("+"):
                continue
            header_done = True
        if inside and lower.startswith(".ends"):
            break
        if inside and not lower.startswith("xmatch_"):
            body.append(line)
    enables = " ".join("en_" + name for name in ENABLES)
    return "\n".join([f".subckt core_block {' '.join(nodes)} {enables} {' '.join(pins)}", *body,
                      ".ends core_block"])


def returns(inductance, damping=None):
    """Each ground pin's own return to the chip ground, damped where a transient needs it."""
    lines = []
    for ground in GROUNDS:
        suffix = ground.removeprefix("vss")
        lines.append(f"lgnd{suffix} {ground} 0 {inductance}")
        if damping:
            lines.append(f"rgnd{suffix} {ground} 0 {damping}")
    return lines


def mode_drive(name, pattern, vss):
    """Kit buffers tying each enable to its level of pattern."""
    lines = []
    for enable, bit in zip(ENABLES, pattern):
        level = "vdd_logic" if bit == "1" else vss
        lines.append(f"xb_{name}_{enable} {name}_en_{enable} {level} vdd_logic {vss} sg13g2_buf_2")
    return lines


def enables_of(name):
    return " ".join(f"{name}_en_{enable}" for enable in ENABLES)


def levels_above(path=TOP_LEVEL):
    """The SPICE levels that the top level includes beside the core, as absolute paths."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1] != CORE:
            found.append(str((Path(path).parent / fields[1]).resolve()))
    return found


def deck_start(title):
    return [title, "", ".include " + os.environ["SIGNOFF_HEADER"], ".include " + os.environ["SIGNOFF_NETLIST"],
            *(".include " + level for level in levels_above()), "",
            # 1 pS from every node to ground, as in the benches: the extracted core's
            # operating point converges with it where it failed without.
            ".options rshunt=1e12", "", "vdd vdd 0 {vdd}",
            "vdd_logic vdd_logic 0 {vdd_logic}"]


class PortList:
    """S-parameter ports of one deck; biased ones sit behind a resistor for the operating point."""

    def __init__(self):
        self.lines = []
        self.biased = []
        self.groups = []
        self.count = 0

    def group(self, *numbers):
        """Ports whose S-parameters among themselves are printed."""
        self.groups.append(numbers)
        return numbers

    def add(self, node, biased=False):
        self.count += 1
        number = self.count
        if biased:
            self.lines.append(f"vp{number} p{number} 0 dc 0 ac 1 portnum {number} z0 {Z0:g}")
            self.lines.append(f"rp{number} p{number} {node} {BIAS_OPEN}")
            self.biased.append((number, node))
        else:
            self.lines.append(f"vp{number} {node} 0 dc 0 ac 1 portnum {number} z0 {Z0:g}")
        return number

    def control(self, levels=()):
        """Find the operating point with biased ports open, then hold each at its node's level.

        levels are control lines that read the operating point, which is then
        found even where no port is biased.
        """
        lines = []
        if self.biased or levels:
            lines.append("op")
            lines += levels
            for number, node in self.biased:
                lines.append(f"let bias_{number} = v({node})")
            for number, _ in self.biased:
                lines.append(f"alter rp{number} = {BIAS_SHORT}")
                lines.append(f"alter vp{number} dc = $&bias_{number}")
        lines.append(f"sp lin 1 {FREQUENCY:g} {FREQUENCY:g} 0")
        names = [f"s_{i}_{j}" for group in self.groups for i in group for j in group]
        for start in range(0, len(names), 8):
            lines.append("print " + " ".join(names[start:start + 8]))
        return lines, names


def block_decks():
    """The block two-ports at 10 GHz: both port matches, and the core in each mode and path.

    The cut lies at tx_node, ant_node and rx_node, between the core block (core,
    estimated wires and level shifters) and the port matches. Every block port
    is a 50 ohm reference port; the cascade puts the true neighbours back. In
    a core run the node off the path is terminated as in the circuit, by its
    port match into 50 ohm. Core ports are held at the node's own DC level so
    that the mid-rail bias is not pulled down through 50 ohm. Each block is a
    deck of its own: one operating point over several copies of the core
    takes minutes.

    Yields (name, deck, printed names, port pair), and first the top level's matches.
    """
    lines, matches = top_level()
    yield matches

    # PORT MATCHES
    # Port 1 at the 50 ohm port, port 2 at the core node; no DC crosses the block.
    for subckt in sorted({match[3] for match in matches.values()}):
        deck = deck_start(f"model block: {subckt} at 10 GHz")
        ports = PortList()
        deck += [f"lgnd vss 0 {RETURN}", f"xmatch {subckt}_port {subckt}_node vss {subckt}"]
        pair = ports.group(ports.add(f"{subckt}_port"), ports.add(f"{subckt}_node"))
        control, names = ports.control()
        yield subckt, finish(deck, ports, control), names, pair

    # CORE
    for mode, pattern in MODES.items():
        for path in PATHS:
            ends = path.split("_")
            off = [port for port in PORTS if port not in ends][0]
            deck = deck_start(f"model block: core in {mode}, {ends[0].upper()} to {ends[1].upper()}, at 10 GHz")
            deck += ["", core_block(lines, matches), "", *returns(RETURN)]
            deck += mode_drive("mode", pattern, "0")
            deck.append(f"xcore tx_node ant_node rx_node {enables_of('mode')} {' '.join(supplies(lines))} core_block")
            deck.append(f"xterm load {off}_node vss {matches[off][3]}")
            deck.append(f"rterm load 0 {Z0:g}")
            deck += feeds.nodesets(mode, "xcore", feed_ratio())
            ports = PortList()
            pair = ports.group(ports.add(f"{ends[0]}_node", biased=True), ports.add(f"{ends[1]}_node", biased=True))
            control, names = ports.control(levels(mode, "xcore", f"block_{mode}_{path}"))
            yield f"{mode}_{path}", finish(deck, ports, control), names, pair


def feed_ratio():
    """Share of vdd at the body tap, from its divider."""
    return feeds.tap_ratio(TAP)


def levels(mode, dut, name, point="op"):
    """Control lines that write the tap, each body and each deep n-well of dut beside its feed to levels_NAME.txt."""
    return feeds.level_lines(mode, dut, "vdd", f"levels_{name}.txt", point, f"{name}_", feed_ratio())


def well_offsets(folder):
    """Worst body and deep n-well offset from its feed over every deck's operating point, in mV."""
    paths = sorted(Path(folder).glob("levels_*.txt"))
    if not paths:
        raise MeasureError("no deck wrote its body and deep n-well levels")
    return bodies.offsets(*paths)


def finish(deck, ports, control):
    return "\n".join([*deck, "", *ports.lines, "", ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def whole_deck(mode):
    """The whole switch in one mode, with all three ports at 50 ohm, at 10 GHz."""
    lines, _ = top_level()
    deck = deck_start(f"model whole switch: S-parameters of tr_switch in {mode} at 10 GHz")
    deck += ["", *lines, "", *returns(RETURN)]
    deck += mode_drive("mode", MODES[mode], "0")
    deck.append(f"xdut tx ant rx {enables_of('mode')} {' '.join(supplies(lines))} tr_switch")
    deck += feeds.nodesets(mode, "xdut", feed_ratio())
    ports = PortList()
    where = {port: ports.add(port) for port in PORTS}
    ports.group(*where.values())
    control, names = ports.control(levels(mode, "xdut", f"whole_{mode}"))
    return finish(deck, ports, control), names, where


def transient_deck(title, drive, amplitude, analysis, table, vectors, mode, name):
    """The whole switch in a 10 GHz transient from TX, its table written by wrdata.

    mode is that of the operating point at the start, from which every body
    and deep n-well starts and beside whose feeds they are written.
    """
    lines, _ = top_level()
    saves = " ".join(f"v({net})" for net in feeds.level_nets([("xdut", "vdd")]))
    deck = deck_start(title)
    deck += ["", *lines, "", *returns(*TRANSIENT_RETURN), *drive,
             f"xdut tx ant rx {enables_of('drive')} {' '.join(supplies(lines))} tr_switch",
             *feeds.nodesets(mode, "xdut", feed_ratio()),
             f"vtx tx_src 0 dc 0 sin(0 {amplitude:.6g} {FREQUENCY:g})",
             "rtx tx_src tx 50", "rant ant 0 50", "rrx rx 0 50", "",
             # With ngspice's default solver the switching run at slow_cold took over six minutes
             # against 25 s on KLU, since the bias regulator joined the core.
             ".control", "set num_threads=1", "option method=gear klu",
             f"save {vectors} {saves}", analysis, f"wrdata {table} {vectors}",
             *levels(mode, "xdut", name, "first"), ".endc", ".end", ""]
    return "\n".join(deck)


def compression_deck(power_dbm, table):
    # The open source amplitude is twice that of the available wave.
    return transient_deck(f"model compression: transmit at {power_dbm:g} dBm, 10 GHz",
                          mode_drive("drive", MODES["transmit"], "0"), 2 * amplitude_of_dbm(power_dbm),
                          P1DB_RUN, table, "v(ant)", "transmit", f"compression_{power_dbm:g}".replace(".", "p"))


def reference_deck():
    return transient_deck("model switching: reference in transmit", mode_drive("drive", MODES["transmit"], "0"),
                          TONE_AMPLITUDE, f"tran 1p 3n 0 {SETTLE_STEP}", "reference.txt", "v(tx_src) v(ant)",
                          "transmit", "reference")


def switching_deck():
    return transient_deck("model switching: receive to transmit, ANT-TX", switching_drive(), TONE_AMPLITUDE,
                          f"tran 1p {MAKE_AT + SETTLE_SPAN:g} 0 {SETTLE_STEP}", "switching.txt", "v(tx_src) v(ant)",
                          "receive", "switching")


def switching_drive():
    """Enables from 50 ohm sources through kit buffers: receive, break, dead time, transmit."""
    lines = []
    for index, enable in enumerate(ENABLES):
        before = MODES["receive"][index] == "1"
        after = MODES["transmit"][index] == "1"
        points = [(0.0, before), (BREAK_AT, before), (BREAK_AT + EDGE, False),
                  (MAKE_AT - EDGE / 2, False), (MAKE_AT + EDGE / 2, after)]
        pwl = " ".join(f"{time:.6g} {'{vdd_logic}' if high else '0'}" for time, high in points)
        lines.append(f"ven_{enable} en_src_{enable} 0 pwl({pwl})")
        lines.append(f"ren_{enable} en_src_{enable} en_in_{enable} 50")
        lines.append(f"xb_drive_{enable} drive_en_{enable} en_in_{enable} vdd_logic 0 sg13g2_buf_2")
    return lines


# RUNS

def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: ngspice cannot run: {error}") from error
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exits with {result.returncode}")
    check_log(text, name)
    return text


def block_gains(folder):
    """|S21| of every path in every mode, from the cascade of the block two-ports."""
    decks = block_decks()
    matches = next(decks)
    blocks = {}
    for name, deck, names, pair in decks:
        values = read_complex(run_ngspice(folder, f"block_{name}", deck), names)
        blocks[name] = s_matrix(values, "", *pair)
    match = {port: blocks[matches[port][3]] for port in PORTS}
    gains = {}
    for mode in MODES:
        for path in PATHS:
            first, second = path.split("_")
            chain = cascade(match[first], blocks[f"{mode}_{path}"], reverse(match[second]))
            gains[mode, path] = abs(chain[1, 0])
    return gains


def whole_gains(folder):
    """|S21| of every path in every mode of the whole switch."""
    gains = {}
    for mode in MODES:
        deck, names, where = whole_deck(mode)
        values = read_complex(run_ngspice(folder, f"whole_{mode}", deck), names)
        for path in PATHS:
            first, second = path.split("_")
            gains[mode, path] = abs(values[f"s_{where[second]}_{where[first]}"])
    return gains


def output_dbm(folder, power_dbm):
    name = f"compression_{power_dbm:g}"
    run_ngspice(folder, name, compression_deck(power_dbm, name + ".txt"))
    output = fitted_output_dbm(folder / (name + ".txt"))
    print(f"model: transmit gain {output - power_dbm:.3f} dB at {power_dbm:g} dBm", file=sys.stderr)
    return output


def fitted_output_dbm(path):
    """Power of the fundamental into the ANT load over the last window of one run, as the compression bench fits it.

    The model's runs are shorter than the bench's, which measure.compression.output_dbm
    refuses, so the run is read here and fitted by the bench's own window.
    """
    time, vectors = read_wrdata(path, 1)
    return window_dbm(path, time, vectors[:, 0], time[-1])


def compression_point(folder):
    """Input P1dB at TX in transmit: coarse steps until 1 dB is lost, then halvings of the bracket."""
    sweep = {P1DB_SMALL_DBM: output_dbm(folder, P1DB_SMALL_DBM)}

    def found():
        powers = sorted(sweep)
        return p1db_from_sweep(powers, [sweep[power] for power in powers], P1DB_SMALL_DBM)

    for power in P1DB_COARSE_DBM:
        sweep[power] = output_dbm(folder, power)
        if found() is not None:
            break
    else:
        raise MeasureError(f"no 1 dB compression up to {max(P1DB_COARSE_DBM):g} dBm")
    for _ in range(P1DB_HALVINGS):
        point = found()
        top = min(power for power in sweep if power > point)
        below = max(power for power in sweep if power < top)
        sweep[(top + below) / 2] = output_dbm(folder, (top + below) / 2)
    return found()


def switching_response(folder):
    """Delay and time constant of the ANT-TX gain after the make edge into transmit."""
    run_ngspice(folder, "reference", reference_deck())
    time, vectors = read_wrdata(folder / "reference.txt", 2)
    _, final_gains = window_gains(time, vectors[:, 0], vectors[:, 1], time[-1] - 1e-9, time[-1])
    final = float(np.mean(final_gains))

    run_ngspice(folder, "switching", switching_deck())
    time, vectors = read_wrdata(folder / "switching.txt", 2)
    centres, gains = window_gains(time, vectors[:, 0], vectors[:, 1], MAKE_AT - SETTLE_WINDOW,
                                  MAKE_AT + SETTLE_SPAN)
    initial = gains[0]  # the window that ends at the make edge
    delay, tau = first_order_fit(centres[1:], gains[1:], MAKE_AT, initial, final)
    return delay, tau


# MODEL IN ICARUS

def model_parameters(gains, p1db_dbm, delay, tau):
    parameters = {f"S21_{path.upper()}_{mode.upper()}_DB": db(gains[mode, path]) for mode in MODES for path in PATHS}
    parameters["P1DB_DBM"] = p1db_dbm
    parameters["SETTLE_DELAY_NS"] = delay * 1e9
    parameters["SETTLE_TAU_NS"] = tau * 1e9
    return parameters


def write_parameters(path, parameters, instance="dut"):
    """The parameters as defparam lines for one instance of the model."""
    lines = [f"defparam {instance}.{name} = {value:.6f};" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, parameters=None, model=MODEL):
    """Loss ANT-TX of the model in transmit at MODEL_AMPLITUDE, from Icarus.

    With parameters None the model is compiled as it ships, at its default
    parameters, with no parameter file.
    """
    if parameters is None:
        name, defines = "model_defaults", []
    else:
        write_parameters(folder / "model_parameters.svh", parameters)
        name, defines = "model_driver", ["-DMODEL_PARAMETERS", f"-I{folder}"]
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    commands = [
        ["iverilog", "-g2012", "-Wall", *defines, "-o", str(binary), str(model), str(DRIVER)],
        ["vvp", "-n", str(binary), f"+vdd={os.environ.get('SIGNOFF_VDD', '3.3')}",
         f"+vdd_logic={os.environ.get('SIGNOFF_VDD_LOGIC', '1.2')}", f"+amplitude={MODEL_AMPLITUDE:g}"],
    ]
    text = ""
    for command in commands:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"{command[0]} cannot run: {error}") from error
        text = result.stdout + result.stderr
        if result.returncode != 0 or "warning" in text.lower() or "error" in text.lower():
            raise BenchError(f"{command[0]}: exit {result.returncode}: {text.strip()[:400]}")
    (folder / f"{name}.log").write_text(text)
    return read_real(text, ["il_transmit_model_db"])["il_transmit_model_db"]


# DEFAULTS

def write_defaults(parameters_path, run, model_path=MODEL):
    """Rewrite the generated parameter block of the model from a run's parameter file."""
    values = {}
    for line in Path(parameters_path).read_text().splitlines():
        match = re.fullmatch(r"defparam \w+\.(\w+) = ([-+0-9.eE]+);", line.strip())
        if not match:
            raise BenchError(f"{parameters_path}: not a defparam line: {line!r}")
        values[match.group(1)] = float(match.group(2))
    text = Path(model_path).read_text()
    begin = text.index("    // BEGIN GENERATED\n")
    end = text.index("    // END GENERATED\n")
    block = text[begin:end].splitlines(keepends=True)
    out = [block[0], f"    // From {run}\n"]
    for line in block[1:]:
        if line.strip().startswith("// From "):
            continue
        match = re.match(r"(\s*parameter real (\w+)\s*= )([-+0-9.eE]+)(.*)", line, re.S)
        if match and match.group(2) in values:
            line = f"{match.group(1)}{values.pop(match.group(2)):.3f}{match.group(4)}"
        out.append(line)
    if values:
        raise BenchError(f"no parameter in the model for {', '.join(values)}")
    Path(model_path).write_text(text[:begin] + "".join(out) + text[end:])


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural model bench: block simulations, the model in Icarus, "
                                                 "and the whole switch on transistors")
    parser.add_argument("--defaults", metavar="PARAMETERS", help="rewrite the model's default parameters from a run's "
                                                                 "model_parameters.svh, and exit")
    parser.add_argument("--run", default="a run of the model bench", help="the run named beside the defaults")
    args = parser.parse_args(argv)
    if args.defaults:
        write_defaults(args.defaults, args.run)
        return 0

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        for stale in folder.glob("levels_*.txt"):
            stale.unlink()
        cascaded = block_gains(folder)
        transistors = whole_gains(folder)
        p1db_dbm = compression_point(folder)
        delay, tau = switching_response(folder)
        parameters = model_parameters(cascaded, p1db_dbm, delay, tau)
        il_model = run_model(folder, parameters)
        il_defaults = run_model(folder) if os.environ.get("SIGNOFF_CORNER") == DEFAULTS_CORNER else None
        offsets = well_offsets(folder)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    il_transistors = -db(transistors["transmit", "tx_ant"])
    print(f"il_error_db = {abs(il_model - il_transistors):.4f}")
    print(f"il_transmit_model_db = {il_model:.4f}")
    print(f"il_transmit_transistors_db = {il_transistors:.4f}")
    print(f"il_transmit_cascade_db = {-db(cascaded['transmit', 'tx_ant']):.4f}")
    if il_defaults is not None:
        print(f"il_defaults_error_db = {abs(il_defaults - il_transistors):.4f}")
        print(f"il_transmit_defaults_db = {il_defaults:.4f}")
    worst, (mode, path) = worst_error(cascaded, transistors)
    print(f"model: largest cascade error {worst:.3f} dB on {path} in {mode}", file=sys.stderr)
    print(f"s21_worst_error_db = {worst:.4f}")
    for (mode, path), gain in cascaded.items():
        print(f"s21_{path}_{mode}_db = {db(gain):.3f}")
    print(f"p1db_dbm = {p1db_dbm:.3f}")
    print(f"settle_delay_ns = {delay * 1e9:.3f}")
    print(f"settle_tau_ns = {tau * 1e9:.3f}")
    for kind, (offset, device) in offsets.items():
        print(f"model: worst {kind.replace('_', ' ')} offset {offset:.4g} mV, on {device}", file=sys.stderr)
        print(f"{kind}_offset_mv = {offset:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
