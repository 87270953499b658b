import math

import numpy as np
import pytest

from measure import junction_stress

STEP = 2.5e-12  # 40 points a period, so every peak is sampled
START, STOP = 1.898e-6, 2e-6


def waves(body=-0.1, drain_swing=1.8, source_swing=0.0, well=3.3, body_ramp=0.0):
    """Nets of one fixture: drain and source swung about 1.65 V at 10 GHz, body ramped by body_ramp V over 100 ns."""
    time = np.arange(START, STOP + STEP / 2, STEP)
    wave = np.sin(2 * math.pi * 10e9 * time)
    drain = 1.65 + drain_swing * wave
    source = 1.65 - source_swing * wave
    body_level = body + body_ramp * (time - STOP) / 100e-9
    return time, np.zeros_like(time), drain, source, body_level, np.full_like(time, well)


def write_run(folder, fixtures):
    """A run of the bench's form: vss, then drain, source, body and deep n-well of each fixture."""
    columns = None
    for name, nets in fixtures:
        time, vss, *rest = nets
        if columns is None:
            columns = [time, vss]
        for net in rest:
            columns += [time, net]
    np.savetxt(folder / junction_stress.RUN, np.column_stack(columns), fmt="%.12e")
    (folder / junction_stress.FIXTURES).write_text(" ".join(name for name, _ in fixtures) + "\n")


def test_known_fixture():
    figures = junction_stress.fixture_stress(*waves(body=-0.1, drain_swing=1.8, body_ramp=0.003))
    # the drain dips to -0.15 V, 0.05 V below a body at -0.1 V; a sign swap would give -3.55 V
    assert figures["sd_forward_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["pwell_forward_v"] == pytest.approx(-3.4, abs=1e-6)
    assert figures["deep_nwell_forward_v"] == pytest.approx(-3.3, abs=1e-6)
    # mean over the last nanosecond of a ramp that ends at -0.1 V
    assert figures["body_v"] == pytest.approx(-0.1 - 0.003 * 0.005, abs=1e-7)
    assert figures["drift_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["drain_swing_v"] == pytest.approx(1.8, abs=1e-3)
    assert figures["source_swing_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("drain_swing, source_swing", [(1.0, 2.0), (2.0, 1.0)])
def test_worse_of_drain_and_source_either_way(drain_swing, source_swing):
    figures = junction_stress.fixture_stress(*waves(body=0.0, drain_swing=drain_swing, source_swing=source_swing))
    assert figures["sd_forward_v"] == pytest.approx(2.0 - 1.65, abs=1e-3)


def test_body_above_the_deep_nwell_forward_biases_the_pwell():
    # a false point: body high, deep n-well low
    figures = junction_stress.fixture_stress(*waves(body=2.0, drain_swing=0.1, well=1.2))
    assert figures["pwell_forward_v"] == pytest.approx(0.8, abs=1e-6)
    assert figures["deep_nwell_forward_v"] == pytest.approx(-1.2, abs=1e-6)


def test_deep_nwell_below_the_substrate_forward_biases_it():
    figures = junction_stress.fixture_stress(*waves(body=-1.0, drain_swing=0.1, well=-0.4))
    assert figures["deep_nwell_forward_v"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_fixtures_in_either_order(tmp_path, order, capsys):
    fixtures = [("xoff_15_fixed", waves(body=1.0, drain_swing=1.1)),
                ("xoff_15_switched", waves(body=0.0, drain_swing=1.1, body_ramp=0.02))][::order]
    write_run(tmp_path, fixtures)
    found = junction_stress.measure(tmp_path)
    assert found["xoff_15_fixed"]["sd_forward_v"] == pytest.approx(1.0 - 0.55, abs=1e-3)
    assert found["xoff_15_switched"]["sd_forward_v"] == pytest.approx(-0.55, abs=1e-3)
    assert found["xoff_15_switched"]["drift_mv"] == pytest.approx(20.0, abs=0.05)
    assert junction_stress.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["off_15_fixed_body_v"]) == pytest.approx(1.0, abs=1e-6)
    assert len(printed) == 2 * 7


def test_run_with_a_fixture_missing_fails(tmp_path, capsys):
    write_run(tmp_path, [("xa", waves()), ("xb", waves())])
    (tmp_path / junction_stress.FIXTURES).write_text("xa xb xc\n")
    assert junction_stress.main([str(tmp_path)]) == 1
    assert "9 vectors, expected 13" in capsys.readouterr().err


def test_run_too_short_for_the_drift_fails():
    time, *nets = waves()
    keep = time >= 1.95e-6
    with pytest.raises(junction_stress.MeasureError, match="shorter than"):
        junction_stress.fixture_stress(time[keep], *(net[keep] for net in nets))


@pytest.mark.parametrize("text, words", [("", "no fixtures"), ("xa xa\n", "named twice")])
def test_bad_fixture_list_fails(tmp_path, capsys, text, words):
    write_run(tmp_path, [("xa", waves())])
    (tmp_path / junction_stress.FIXTURES).write_text(text)
    assert junction_stress.main([str(tmp_path)]) == 1
    assert words in capsys.readouterr().err


def test_garbled_run_fails(tmp_path, capsys):
    write_run(tmp_path, [("xa", waves())])
    lines = (tmp_path / junction_stress.RUN).read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    (tmp_path / junction_stress.RUN).write_text("\n".join(lines) + "\n")
    assert junction_stress.main([str(tmp_path)]) == 1
    assert "not a numeric row" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    assert junction_stress.main([str(tmp_path / "absent")]) == 1
