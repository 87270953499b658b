import math

import numpy as np
import pytest

from measure import sequence
from measure.tonefit import MeasureError

AVAILABLE = 0.1  # available amplitude of each source, V
STEP = 5e-12
LOGIC = 1.2

# gains in dB of (tx_ant, ant_rx, tx_rx) once settled
SETTLED = {
    "isolate": (-30.0, -30.0, -40.0),
    "transmit": (-1.6, -30.0, -35.0),
    "receive": (-30.0, -1.4, -35.0),
    "loopback": (-30.0, -30.0, -20.0),
}


def schedule(*steps):
    """Steps of (mode, length in ns, extra loss in dB at the make edge, time constant in ns)."""
    plan, start = [], 20e-9
    for mode, length, extra, tau in steps:
        plan.append((mode, start, start + length * 1e-9, extra, tau * 1e-9))
        start += length * 1e-9 + 2e-9  # two ns of break between modes
    return plan


def synthesise(plan, folder, loopback_gain=None, ant_gap=None):
    """ant_gap: (off, on) times between which the ANT tone is off, ramping back over 0.5 ns."""
    time = np.arange(0, plan[-1][2] + STEP / 2, STEP)
    envelope = np.ones_like(time)
    if ant_gap:
        off, on = ant_gap
        envelope = np.where(time < off, 1.0, np.clip((time - on) / 0.5e-9, 0.0, 1.0))
    enables = {name: np.zeros_like(time) for name in sequence.ENABLES}
    gains = {path: np.full_like(time, -40.0) for path in ("tx_ant", "ant_rx", "tx_rx")}
    for mode, start, stop, extra, tau in plan:
        inside = (time >= start) & (time < stop)
        for name, bit in zip(sequence.ENABLES, sequence.MODES[mode]):
            enables[name][inside] = LOGIC * bit
        settled = list(SETTLED[mode])
        if mode == "loopback" and loopback_gain is not None:
            settled[2] = loopback_gain
        decay = np.exp(-(time[inside] - start) / tau) if tau else 0
        through = {"transmit": 0, "receive": 1}.get(mode)
        for index, path in enumerate(("tx_ant", "ant_rx", "tx_rx")):
            gains[path][inside] = settled[index] - (extra * decay if index == through else 0)

    def tone(path, frequency):
        scale = envelope if frequency == sequence.ANT_TONE else 1.0
        return scale * AVAILABLE * 10 ** (gains[path] / 20) * np.sin(2 * math.pi * frequency * time + 0.3)

    columns = {
        "tx_src": 2 * AVAILABLE * np.sin(2 * math.pi * sequence.TX_TONE * time),
        "ant_src": envelope * 2 * AVAILABLE * np.sin(2 * math.pi * sequence.ANT_TONE * time),
        # the port rings near 10 GHz while the ANT tone ramps
        "ant": 1.65 + tone("tx_ant", sequence.TX_TONE)
        + 0.05 * ((envelope > 0) & (envelope < 1)) * np.sin(2 * math.pi * 10.2e9 * time),
        "rx": tone("ant_rx", sequence.ANT_TONE) + tone("tx_rx", sequence.TX_TONE),
    }
    columns.update({"en_" + name: values for name, values in enables.items()})
    write_table(folder / "sequence_main.txt", time, [columns[name] for name in sequence.MAIN_COLUMNS])

    for name, mode in (("receive", "receive"), ("transmit", "transmit")):
        short = np.arange(0, 6e-9 + STEP / 2, STEP)
        tx_ant, ant_rx, tx_rx = SETTLED[mode]
        tx_on, ant_on = (0, 1) if mode == "receive" else (1, 0)
        reference = [
            tx_on * 2 * AVAILABLE * np.sin(2 * math.pi * sequence.TX_TONE * short),
            ant_on * 2 * AVAILABLE * np.sin(2 * math.pi * sequence.ANT_TONE * short),
            tx_on * AVAILABLE * 10 ** (tx_ant / 20) * np.sin(2 * math.pi * sequence.TX_TONE * short),
            ant_on * AVAILABLE * 10 ** (ant_rx / 20) * np.sin(2 * math.pi * sequence.ANT_TONE * short),
        ]
        write_table(folder / f"sequence_ref_{name}.txt", short, reference)


def write_table(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def run(folder):
    return sequence.measure(folder / "sequence_main.txt", folder / "sequence_ref_receive.txt",
                            folder / "sequence_ref_transmit.txt")


NORMAL = (("isolate", 40, 0, 0), ("transmit", 40, 0, 0), ("receive", 50, 3.0, 2.0),
          ("transmit", 50, 3.0, 4.0), ("loopback", 40, 0, 0), ("transmit", 40, 0.5, 10.0),
          ("isolate", 30, 0, 0))


def expected_settle(extra, tau_ns):
    # the window that stands for time T covers T - 1 ns to T, so it lags by about half a window
    return tau_ns * math.log(extra / 0.1) + 0.5


# KNOWN ANSWERS

def test_settle_times_and_modes(tmp_path):
    synthesise(schedule(*NORMAL), tmp_path)
    figures = run(tmp_path)
    assert figures["modes_correct"] == 4
    assert figures["settle_to_receive_ns"] == pytest.approx(expected_settle(3.0, 2.0), abs=0.3)
    assert figures["settle_to_transmit_ns"] == pytest.approx(expected_settle(3.0, 4.0), abs=0.3)
    # 0.5 dB decaying with 10 ns, seen at 20 ns through a window ending there
    assert figures["settle_from_loopback_error_db"] == pytest.approx(0.5 * math.exp(-1.95), rel=0.05)


def test_directions_are_not_swapped(tmp_path):
    steps = list(NORMAL)
    steps[2] = ("receive", 50, 3.0, 4.0)
    steps[3] = ("transmit", 50, 3.0, 2.0)
    synthesise(schedule(*steps), tmp_path)
    figures = run(tmp_path)
    assert figures["settle_to_receive_ns"] == pytest.approx(expected_settle(3.0, 4.0), abs=0.3)
    assert figures["settle_to_transmit_ns"] == pytest.approx(expected_settle(3.0, 2.0), abs=0.3)


@pytest.mark.parametrize("first, second", [(2.0, 4.0), (4.0, 2.0)])
def test_worst_of_two_switches_to_receive_in_both_orders(tmp_path, first, second):
    steps = list(NORMAL[:4]) + [("receive", 50, 3.0, second), ("transmit", 50, 3.0, 4.0)] + list(NORMAL[4:])
    steps[2] = ("receive", 50, 3.0, first)
    synthesise(schedule(*steps), tmp_path)
    assert run(tmp_path)["settle_to_receive_ns"] == pytest.approx(expected_settle(3.0, 4.0), abs=0.3)


def test_window_with_a_ramping_tone_is_not_used(tmp_path):
    # the ANT tone comes back on 30 ns after the make edge of the second transmit
    plan = schedule(*NORMAL)
    make = plan[3][1]
    synthesise(plan, tmp_path, ant_gap=(make - 1e-9, make + 30e-9))
    figures = run(tmp_path)
    assert figures["settle_to_transmit_ns"] == pytest.approx(expected_settle(3.0, 4.0), abs=0.3)


def test_loopback_out_of_range_is_not_counted(tmp_path):
    synthesise(schedule(*NORMAL), tmp_path, loopback_gain=-10.0)
    assert run(tmp_path)["modes_correct"] == 3


def test_loss_over_the_limit_fails_its_mode(tmp_path):
    plan = schedule(*NORMAL)
    synthesise(plan, tmp_path)
    SETTLED["transmit"], saved = (-3.5, -30.0, -35.0), SETTLED["transmit"]
    try:
        synthesise(plan, tmp_path)
        assert run(tmp_path)["modes_correct"] == 3
    finally:
        SETTLED["transmit"] = saved


# MISSING AND GARBLED INPUT

def test_missing_switch_fails(tmp_path):
    synthesise(schedule(*NORMAL[:3]), tmp_path)
    with pytest.raises(MeasureError):
        run(tmp_path)


def test_never_settling_fails(tmp_path):
    steps = list(NORMAL)
    steps[2] = ("receive", 50, 3.0, 40.0)
    synthesise(schedule(*steps), tmp_path)
    with pytest.raises(MeasureError):
        run(tmp_path)


def test_missing_reference_fails_from_the_command_line(tmp_path, capsys):
    synthesise(schedule(*NORMAL), tmp_path)
    sound_logs(tmp_path)
    (tmp_path / "sequence_ref_transmit.txt").unlink()
    assert sequence.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_table_fails_from_the_command_line(tmp_path):
    synthesise(schedule(*NORMAL), tmp_path)
    with open(tmp_path / "sequence_main.txt", "a") as handle:
        handle.write("1.0e-7 nan-ish\n")
    assert sequence.main([str(tmp_path)]) == 1


def sound_logs(folder):
    for name in ("run.log", "reference_receive.log", "reference_transmit.log"):
        (folder / name).write_text("Note: Simulation executed from .control section\n")


def test_command_line_prints_the_figures(tmp_path, capsys):
    synthesise(schedule(*NORMAL), tmp_path)
    sound_logs(tmp_path)
    assert sequence.main([str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["modes_correct", "settle_to_receive_ns", "settle_to_transmit_ns",
                     "settle_from_loopback_error_db"]


@pytest.mark.parametrize("log, text, message", [
    ("reference_transmit.log", "Warning: source stepping failed\nNote: Transient op started\n",
     "fell back to a transient one"),
    ("run.log", None, "no simulation log"),
])
def test_failed_or_missing_log_fails(tmp_path, capsys, log, text, message):
    synthesise(schedule(*NORMAL), tmp_path)
    sound_logs(tmp_path)
    if text is None:
        (tmp_path / log).unlink()
    else:
        (tmp_path / log).write_text(text)
    assert sequence.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
