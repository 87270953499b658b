import math

import numpy as np
import pytest

from measure import compression

STEP = 2e-12
LOSS_DB = 1.5


def one_db_drive():
    """Sine amplitude, in units of the limit, at which tanh loses 1 dB of fundamental gain."""
    phase = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    low, high = 0.1, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        fundamental = 2 * np.mean(np.tanh(middle * np.sin(phase)) * np.sin(phase)) / middle
        low, high = (middle, high) if fundamental > 10 ** (-1 / 20) else (low, middle)
    return low


def write_sweep(folder, powers, p1db_in=16.0, sign=1.0):
    """Runs of a path with LOSS_DB of loss and a tanh limit whose 1 dB point is p1db_in."""
    time = np.arange(0, 3e-9 + STEP / 2, STEP)
    limit = math.sqrt(2 * 50 * 1e-3 * 10 ** (p1db_in / 10)) / one_db_drive()
    for power in powers:
        available = math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        drive = available * np.sin(2 * math.pi * 10e9 * time)
        output = sign * limit * np.tanh(drive / limit) * 10 ** (-LOSS_DB / 20)
        values = 1.65 + output
        np.savetxt(folder / f"compression_{power:g}.txt", np.column_stack([time, values]), fmt="%.9e")


POWERS = [-10, -5, 0, 6, 8, 10, 12, 13, 14, 15, 16, 17, 18, 19, 20]


@pytest.mark.parametrize("point", [14.0, 17.5])
def test_known_compression_point(tmp_path, point):
    write_sweep(tmp_path, POWERS, point)
    assert compression.measure(tmp_path) == (pytest.approx(point, abs=0.15), False)


def test_output_power_of_a_known_tone(tmp_path):
    write_sweep(tmp_path, [10], p1db_in=60)
    assert compression.output_dbm(tmp_path / "compression_10.txt") == pytest.approx(10 - LOSS_DB, abs=0.01)


def test_inverted_output_gives_the_same_point(tmp_path):
    write_sweep(tmp_path, POWERS, 15.0, sign=-1.0)
    assert compression.measure(tmp_path) == (pytest.approx(15.0, abs=0.15), False)


def test_short_sweep_fails(tmp_path):
    write_sweep(tmp_path, POWERS[:5], 15.0)
    assert compression.main([str(tmp_path)]) == 1


def test_sweep_that_never_compresses_gives_its_top_as_a_bound(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 40.0)
    assert compression.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "lower bound" in out and out.strip().endswith("p1db_in_dbm = 20")


def test_sweep_compressed_from_its_start_fails(tmp_path):
    write_sweep(tmp_path, POWERS, -8.0)
    assert compression.main([str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 15.0)
    (tmp_path / "compression_12.txt").write_text("0.0 1.65\n1e-12 garbage\n")
    assert compression.main([str(tmp_path)]) == 1
    assert "not a numeric row" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    assert compression.main([str(tmp_path / "absent")]) == 1


def test_prints_the_figure(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    assert compression.main([str(tmp_path)]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "p1db_in_dbm" and float(value) == pytest.approx(16.0, abs=0.15)


def test_no_folder_and_no_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compression.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
