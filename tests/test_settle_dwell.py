import math

import numpy as np
import pytest

from measure import sequence, settle_dwell
from measure.tonefit import MeasureError

AVAILABLE = 0.1  # available amplitude of each source, V
LOGIC = 1.2
MAKE = 42e-9  # make edge into receive
FINAL_DB = 5.4
EXTRA_DB = 0.3  # loss above the final one at the make edge
TAU = 100e-9
BIAS_V = 1.5
BIAS_STEP = 0.010  # bias above its operating point at the make edge
NODE_STEP = 0.020
BURSTS = ((30e-9, 80e-9), (140e-9, 143e-9), (440e-9, 443e-9))  # ANT tone on, ramps of 0.5 ns


def grid():
    """5 ps steps where a tone is on or near, 0.5 ns elsewhere, as a transient run steps."""
    pieces = [np.arange(0, 31e-9, 5e-12)]
    end = 0.0
    for start, stop in BURSTS:
        pieces.append(np.arange(max(start - 1e-9, end), stop + 1e-9, 5e-12))
        end = stop + 1e-9
        pieces.append(np.arange(end, end + 50e-9, 0.5e-9))
    time = np.unique(np.concatenate(pieces))
    return time[time <= 500e-9]


def envelope(time):
    shape = np.zeros_like(time)
    for start, stop in BURSTS:
        shape = np.maximum(shape, np.clip(np.minimum(time - start, stop - time) / 0.5e-9, 0.0, 1.0))
    return shape


def write_table(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def synthesise(folder, bias_step=BIAS_STEP):
    time = grid()
    after = np.clip(time - MAKE, 0.0, None)
    decay = np.where(time >= MAKE, np.exp(-after / TAU), 1.0)
    loss = FINAL_DB + EXTRA_DB * decay
    ant_on = envelope(time)
    tx_on = (time < 30e-9).astype(float)
    columns = {
        "tx_src": tx_on * 2 * AVAILABLE * np.sin(2 * math.pi * sequence.TX_TONE * time),
        "ant_src": ant_on * 2 * AVAILABLE * np.sin(2 * math.pi * sequence.ANT_TONE * time),
        "ant": 1.65 + 0.01 * tx_on * np.sin(2 * math.pi * sequence.TX_TONE * time),
        "rx": ant_on * AVAILABLE * 10 ** (-loss / 20) * np.sin(2 * math.pi * sequence.ANT_TONE * time + 0.4),
        "bias": BIAS_V + bias_step * decay,
        "tx_node": BIAS_V + NODE_STEP * decay,
        "ant_node": BIAS_V + NODE_STEP * decay,
        "rx_node": BIAS_V + NODE_STEP * decay,
    }
    transmit = time < 40e-9
    receive = time >= MAKE
    for name, sending, receiving in zip(sequence.ENABLES, sequence.MODES["transmit"], sequence.MODES["receive"]):
        columns["en_" + name] = LOGIC * (sending * transmit + receiving * receive)
    write_table(folder / "settle_dwell_main.txt", time, [columns[name] for name in settle_dwell.MAIN_COLUMNS])

    short = np.arange(0, 6e-9 + 2.5e-12, 5e-12)
    reference = {
        "tx_src": np.zeros_like(short),
        "ant_src": 2 * AVAILABLE * np.sin(2 * math.pi * sequence.ANT_TONE * short),
        "ant": np.full_like(short, 1.65),
        "rx": AVAILABLE * 10 ** (-FINAL_DB / 20) * np.sin(2 * math.pi * sequence.ANT_TONE * short),
    }
    reference.update({name: np.full_like(short, BIAS_V) for name in settle_dwell.LEVELS})
    write_table(folder / "settle_dwell_reference.txt", short,
                [reference[name] for name in settle_dwell.REFERENCE_COLUMNS])


def run(folder):
    return settle_dwell.dwell(folder / "settle_dwell_main.txt", folder / "settle_dwell_reference.txt")


def centre_decay(stamp):
    # a window ending at stamp is centred half a window earlier
    return math.exp(-(stamp - 0.5e-9 - MAKE) / TAU)


# KNOWN ANSWERS

def test_rows_follow_the_decay(tmp_path):
    synthesise(tmp_path)
    make, final, operating_point, rows = run(tmp_path)
    assert make == pytest.approx(MAKE, abs=10e-12)
    assert final == pytest.approx(FINAL_DB, abs=1e-3)
    assert operating_point["bias"] == pytest.approx(BIAS_V)
    after = [(stamp - make) * 1e9 for stamp, _, _ in rows]
    assert after[:4] == pytest.approx([10, 15, 20, 25], abs=0.01)
    assert len(rows) == 4 + len(BURSTS) - 1
    assert 99 < after[4] < 101 and 399 < after[5] < 401
    for stamp, loss, levels in rows:
        assert loss - final == pytest.approx(EXTRA_DB * centre_decay(stamp), rel=0.02, abs=0.001)
        assert levels["bias"] - BIAS_V == pytest.approx(BIAS_STEP * centre_decay(stamp), rel=0.02)
        assert levels["rx_node"] - BIAS_V == pytest.approx(NODE_STEP * centre_decay(stamp), rel=0.02)


def test_bias_below_its_operating_point_keeps_its_sign(tmp_path):
    synthesise(tmp_path, bias_step=-BIAS_STEP)
    _, _, _, rows = run(tmp_path)
    assert rows[2][2]["bias"] - BIAS_V == pytest.approx(-BIAS_STEP * centre_decay(rows[2][0]), rel=0.02)


def test_command_line_prints_the_figures(tmp_path, capsys):
    synthesise(tmp_path)
    assert settle_dwell.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in out if " = " in line)
    assert list(figures) == ["reference_loss_db", "offset_at_20ns_db", "bias_offset_at_20ns_mv",
                             "offset_last_db", "bias_offset_last_mv"]
    assert float(figures["bias_offset_at_20ns_mv"]) == pytest.approx(10 * math.exp(-19.5e-9 / TAU), rel=0.02)


# MISSING AND GARBLED INPUT

def test_missing_reference_fails(tmp_path, capsys):
    synthesise(tmp_path)
    (tmp_path / "settle_dwell_reference.txt").unlink()
    assert settle_dwell.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_table_without_the_levels_fails(tmp_path):
    synthesise(tmp_path)
    time, vectors = settle_dwell.read_wrdata(tmp_path / "settle_dwell_main.txt")
    write_table(tmp_path / "settle_dwell_main.txt", time, vectors.T[:len(sequence.MAIN_COLUMNS)])
    with pytest.raises(MeasureError):
        run(tmp_path)


def test_no_receive_fails(tmp_path):
    synthesise(tmp_path)
    time, vectors = settle_dwell.read_wrdata(tmp_path / "settle_dwell_main.txt")
    columns = list(vectors.T)
    index = settle_dwell.MAIN_COLUMNS.index("en_rx_series")
    columns[index] = np.zeros_like(time)
    write_table(tmp_path / "settle_dwell_main.txt", time, columns)
    with pytest.raises(MeasureError):
        run(tmp_path)
