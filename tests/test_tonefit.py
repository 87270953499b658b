import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import tonefit
from measure.tonefit import MeasureError, p1db, read_wrdata, settle_time, tone_amplitudes

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def two_tones(tmp_path_factory):
    """The table that ngspice writes for tests/cases/two_tones.sp, made afresh."""
    folder = tmp_path_factory.mktemp("two_tones")
    result = subprocess.run(["ngspice", "-b", str(CASES / "two_tones.sp")], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "two_tones.txt"


def uneven_times(stop, seed=7):
    """Time points with steps between 0.1 and 5 ps, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1e-12, 5e-12, size=int(stop / 1e-12))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= stop]


# TONE FIT

@pytest.mark.parametrize("amp9, amp10", [(0.3, 0.1), (0.1, 0.3)])
def test_two_tones_separate_in_both_assignments(amp9, amp10):
    t = uneven_times(3e-9)
    v = 1.5 + amp9 * np.sin(2 * math.pi * 9e9 * t + 0.4) + amp10 * np.cos(2 * math.pi * 10e9 * t - 1.1)
    found = tone_amplitudes(t, v, 0.7e-9, [9e9, 10e9])
    assert found == pytest.approx([amp9, amp10], rel=1e-6)


def test_unfitted_tone_does_not_leak_where_sampling_is_dense():
    # 12 GHz is orthogonal to 9 and 10 GHz over 1 ns, so only time-weighting removes it.
    dense = np.arange(0, 1.2e-9, 0.2e-12)
    coarse = np.arange(1.2e-9, 3e-9, 5e-12)
    t = np.concatenate((dense, coarse))
    v = (0.3 * np.sin(2 * math.pi * 9e9 * t) + 0.1 * np.sin(2 * math.pi * 10e9 * t)
         + 0.2 * np.sin(2 * math.pi * 12e9 * t))
    assert tone_amplitudes(t, v, 0.7e-9, [9e9, 10e9]) == pytest.approx([0.3, 0.1], rel=1e-2)


def test_tones_come_back_in_the_order_asked():
    t = uneven_times(2e-9)
    v = 0.3 * np.sin(2 * math.pi * 9e9 * t) + 0.1 * np.sin(2 * math.pi * 10e9 * t)
    assert tone_amplitudes(t, v, 0.5e-9, [10e9, 9e9]) == pytest.approx([0.1, 0.3], rel=1e-6)


def test_fit_uses_only_its_window():
    t = uneven_times(4e-9)
    amplitude = np.where(t < 2e-9, 0.2, 0.05)
    v = amplitude * np.sin(2 * math.pi * 10e9 * t)
    assert tone_amplitudes(t, v, 0.5e-9, [10e9])[0] == pytest.approx(0.2, rel=1e-6)
    assert tone_amplitudes(t, v, 2.0e-9, [10e9])[0] == pytest.approx(0.05, rel=1e-6)


def test_ngspice_table_gives_source_amplitudes(two_tones):
    time, vectors = read_wrdata(two_tones, vectors=3)
    for start in (0.2e-9, 1.0e-9, 1.45e-9):
        first = tone_amplitudes(time, vectors[:, 0], start, [9e9, 10e9])
        second = tone_amplitudes(time, vectors[:, 1], start, [9e9, 10e9])
        assert first == pytest.approx([0.3, 0.1], rel=1e-4)
        assert second == pytest.approx([0.1, 0.3], rel=1e-4)


def test_sparse_samples_are_refused():
    t = np.arange(0, 3e-9, 12e-12)
    v = np.sin(2 * math.pi * 10e9 * t)
    with pytest.raises(MeasureError, match="gap"):
        tone_amplitudes(t, v, 0.5e-9, [9e9, 10e9])


def test_window_past_the_run_is_refused():
    t = uneven_times(1.5e-9)
    with pytest.raises(MeasureError, match="gap"):
        tone_amplitudes(t, np.zeros_like(t), 1.0e-9, [10e9])


def test_tones_too_close_for_the_window_are_refused():
    t = uneven_times(2e-9)
    with pytest.raises(MeasureError, match="separated"):
        tone_amplitudes(t, np.zeros_like(t), 0.5e-9, [10e9, 10e9 + 1.0])


def test_bad_fit_inputs_are_refused():
    t = uneven_times(2e-9)
    with pytest.raises(MeasureError):
        tone_amplitudes(t, np.zeros(t.size - 1), 0.5e-9, [10e9])
    with pytest.raises(MeasureError):
        tone_amplitudes(t[::-1], np.zeros_like(t), 0.5e-9, [10e9])
    with pytest.raises(MeasureError):
        tone_amplitudes(t, np.full_like(t, np.nan), 0.5e-9, [10e9])
    with pytest.raises(MeasureError):
        tone_amplitudes(t, np.zeros_like(t), 0.5e-9, [])


# SETTLING

def exponential_loss(sign, tau=3e-9, final=1.2, step=0.1e-9):
    times = np.arange(1, 600) * step
    loss = final + sign * 2.0 * np.exp(-(times - 10e-9) / tau)
    loss[times <= 10e-9] = final + sign * 2.0
    return times, loss


@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_crossing_from_either_side(sign):
    times, loss = exponential_loss(sign)
    expected = 3e-9 * math.log(2.0 / 0.1)
    assert settle_time(times, loss, 1.2, 10e-9) == pytest.approx(expected, abs=0.01e-9)


def test_settle_time_is_counted_from_start():
    times, loss = exponential_loss(1)
    expected = 3e-9 * math.log(2.0 / 0.1) + 10e-9 - 4e-9
    assert settle_time(times, loss, 1.2, 4e-9) == pytest.approx(expected, abs=0.01e-9)


@pytest.mark.parametrize("early, late", [(0.8, 0.15), (0.15, 0.8)])
def test_last_excursion_sets_the_time(early, late):
    times = np.arange(1, 41) * 1e-9
    loss = np.full(times.size, 2.0)
    loss[4] += early   # window ending at 5 ns
    loss[14] -= late   # window ending at 15 ns
    result = settle_time(times, loss, 2.0, 0.0)
    excess = late - 0.1
    assert result == pytest.approx(15e-9 + 1e-9 * excess / late, rel=1e-9)


def test_windows_before_start_are_ignored():
    times = np.arange(1, 21) * 1e-9
    loss = np.full(times.size, 3.0)
    loss[:5] = 9.0
    assert settle_time(times, loss, 3.0, 8e-9) == pytest.approx(1e-9)


def test_never_settling_or_nothing_after_start_is_refused():
    times = np.arange(1, 21) * 1e-9
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(times, np.linspace(5, 3, times.size), 2.0, 0.0)
    with pytest.raises(MeasureError, match="no window"):
        settle_time(times, np.full(times.size, 2.0), 2.0, 20e-9)
    with pytest.raises(MeasureError):
        settle_time(times[::-1], np.full(times.size, 2.0), 2.0, 0.0)
    with pytest.raises(MeasureError):
        settle_time(times, np.full(times.size - 1, 2.0), 2.0, 0.0)


# COMPRESSION

def test_piecewise_compression_at_known_point():
    pin = np.arange(0, 20, 0.7)
    gain = -1.5 - 0.5 * np.clip(pin - 10, 0, None)
    assert p1db(pin, pin + gain) == pytest.approx(12.0, abs=1e-9)


def test_smooth_compression_at_known_point():
    pin = np.arange(-20, 40, 0.25)
    p0 = 30.0
    gain = -1.5 - 10 * np.log10(1 + 10 ** ((pin - p0) / 10))
    expected = p0 + 10 * math.log10(10 ** 0.1 - 1)
    assert p1db(pin, pin + gain) == pytest.approx(expected, abs=0.01)


def test_sweep_order_does_not_matter():
    pin = np.arange(0, 20, 0.7)
    gain = -1.5 - 0.5 * np.clip(pin - 10, 0, None)
    assert p1db(pin[::-1], (pin + gain)[::-1]) == pytest.approx(12.0, abs=1e-9)


def test_expansion_is_not_the_reference():
    pin = np.arange(0, 20, 0.5)
    gain = -1.0 + 0.25 * np.clip(pin - 5, 0, 2) - 0.75 * np.clip(pin - 7, 0, None)
    # Back to the small-signal gain at 7.667 dBm, 1 dB below it at 9 dBm.
    assert p1db(pin, pin + gain) == pytest.approx(9.0, abs=1e-9)


@pytest.mark.parametrize("dip_at, knee", [(6.0, 14.0), (14.0, 6.0)])
def test_first_crossing_counts(dip_at, knee):
    pin = np.arange(0, 24, 0.5)
    gain = -2.0 - 1.0 * np.clip(pin - knee, 0, None)
    gain = gain - np.where(np.abs(pin - dip_at) < 0.3, 1.5, 0.0)
    result = p1db(pin, pin + gain)
    expected = min(dip_at - 0.5 + 1.0 / 1.5 * 0.5, knee + 1.0)
    assert result == pytest.approx(expected, abs=1e-9)


def test_sweep_without_compression_is_refused():
    pin = np.arange(0, 20, 1.0)
    with pytest.raises(MeasureError, match="never 1 dB"):
        p1db(pin, pin - 1.5 - 0.04 * pin)
    with pytest.raises(MeasureError):
        p1db(pin[:3], pin[:3])
    with pytest.raises(MeasureError, match="small-signal"):
        p1db(pin, pin - np.where(pin >= 1, 3.0, 0.0))
    with pytest.raises(MeasureError, match="repeat"):
        p1db(np.array([0, 1, 1, 2, 3]), np.array([0, 1, 1, 2, 0]))


# WRDATA TABLES

def test_ngspice_table_shape(two_tones):
    time, vectors = read_wrdata(two_tones)
    assert vectors.shape == (time.size, 3)
    assert time[0] == 0.0 and time[-1] == pytest.approx(2.5e-9)
    assert vectors[0, 0] == pytest.approx(1.5) and vectors[0, 1] == pytest.approx(0.2)


def test_command_line_prints_amplitudes(two_tones, capsys):
    status = tonefit.main([str(two_tones), "--vectors", "3", "--freq", "9e9",
                           "--freq", "10e9", "--start", "0.2e-9", "--start", "1.2e-9"])
    assert status == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert len(rows) == 6
    table = {(float(row[0]), int(row[1])): [float(value) for value in row[2:]] for row in rows}
    assert table[(0.2e-9, 1)] == pytest.approx([0.3, 0.1], rel=1e-4)
    assert table[(1.2e-9, 2)] == pytest.approx([0.1, 0.3], rel=1e-4)


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.txt", "cannot read"),
    ("wrdata_empty.txt", "no data"),
    ("wrdata_text_row.txt", "not a numeric row"),
    ("wrdata_odd_columns.txt", "columns"),
    ("wrdata_truncated.txt", "columns"),
    ("wrdata_scale_mismatch.txt", "scale columns differ"),
    ("wrdata_nan.txt", "not finite"),
])
def test_command_line_fails_on_bad_tables(name, message, capsys):
    status = tonefit.main([str(CASES / name), "--vectors", "2", "--freq", "10e9", "--start", "0"])
    assert status != 0
    assert message in capsys.readouterr().err


def test_command_line_fails_on_wrong_vector_count(two_tones, capsys):
    status = tonefit.main([str(two_tones), "--vectors", "2", "--freq", "10e9", "--start", "0.2e-9"])
    assert status != 0
    assert "3 vectors, expected 2" in capsys.readouterr().err


def test_command_line_fails_when_a_fit_cannot_run(two_tones, capsys):
    status = tonefit.main([str(two_tones), "--vectors", "3", "--freq", "10e9", "--start", "2e-9"])
    assert status != 0
    assert "gap" in capsys.readouterr().err
