import math

import numpy as np
import pytest

from measure import compression

STEP = 2e-12
LOSS_DB = 1.5
# Every synthetic run is as long as the bench's shortest, in which a pumped
# body settles. Only its last FINE seconds, which hold the fitted window and
# the window before the drift span, are stepped finely; before them a coarse
# step keeps the files small, as no measure reads there.
RUN = compression.LEAST_RUN
FINE = compression.DRIFT_SPAN + 2 * compression.WINDOW


def run_time():
    return np.concatenate([np.arange(0, RUN - FINE, 100e-12), np.arange(RUN - FINE, RUN + STEP / 2, STEP)])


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
    time = run_time()
    limit = math.sqrt(2 * 50 * 1e-3 * 10 ** (p1db_in / 10)) / one_db_drive()
    for power in powers:
        available = math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        drive = available * np.sin(2 * math.pi * 10e9 * time)
        output = sign * limit * np.tanh(drive / limit) * 10 ** (-LOSS_DB / 20)
        values = 1.65 + output
        np.savetxt(folder / f"compression_{power:g}.txt", np.column_stack([time, values]), fmt="%.9e")
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")


def swing(power):
    """Peak swing in V of a 50 ohm node driven at the available power."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))


def write_stress(folder, powers, junction_at=16.0, oxide_at=19.0, late=False):
    """Stress files whose forward bias reaches 0.5 V at junction_at and oxide 3.3 V at oxide_at.

    The forward bias of the first junction, its body at vss, is a sine about
    -1.5 V, so only its positive peak reaches the limit; a second junction
    stays 1 V further from it. With late, each peak stands in the last period
    alone.
    """
    time = run_time()
    wave = np.sin(2 * math.pi * 10e9 * time)
    if late:
        wave = wave * np.where(time > RUN - 0.1e-9, 1.0, 0.5)
    vss = np.zeros_like(time)
    for power in powers:
        node = 1.5 - 2.0 * swing(power) / swing(junction_at) * wave
        oxide = 1.65 + 1.65 * swing(power) / swing(oxide_at) * np.abs(wave)
        write_junctions(folder, time, oxide, [("xdut.tx_node", node, "vss", vss),
                                              ("xdut.rx_node", node + 1.0, "vss", vss)], power)


def write_junctions(folder, time, oxide, junctions, power):
    """One stress file and the junction list beside it: (node, its wave, body, its wave) a junction."""
    columns = [time, oxide]
    for _, node, _, body in junctions:
        columns += [time, node, time, body]
    np.savetxt(folder / f"stress_{power:g}.txt", np.column_stack(columns), fmt="%.9e")
    (folder / compression.JUNCTIONS).write_text(" ".join(f"{node} {body}" for node, _, body, _ in junctions) + "\n")


def figures(text):
    """The name = value lines of a printout, as a dict."""
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# A sweep in 1 dB steps throughout, as the bench ran before it planned its runs
POWERS = [-10, -5, 0, 6, 8] + list(range(10, 31))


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
    write_stress(tmp_path, POWERS)
    assert compression.main([str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "1 dB compression up to 30 dBm" in captured.err and "p1db_in_dbm = 30" in captured.out.splitlines()


def test_sweep_compressed_from_its_start_fails(tmp_path):
    write_sweep(tmp_path, POWERS, -8.0)
    assert compression.main([str(tmp_path)]) == 1


def test_failed_operating_point_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS, junction_at=17.3, oxide_at=18.6)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    assert compression.main([str(tmp_path)]) == 1
    assert "fell back to a transient one" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 15.0)
    (tmp_path / "compression_12.txt").write_text("0.0 1.65\n1e-12 garbage\n")
    assert compression.main([str(tmp_path)]) == 1
    assert "not a numeric row" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    assert compression.main([str(tmp_path / "absent")]) == 1


def test_prints_the_figures(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS, junction_at=17.3, oxide_at=18.6)
    assert compression.main([str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"p1db_in_dbm": pytest.approx(16.0, abs=0.15),
                       "p_junction_dbm": pytest.approx(17.3, abs=0.05),
                       "p_oxide_dbm": pytest.approx(18.6, abs=0.05),
                       "p_max_in_dbm": pytest.approx(16.0, abs=0.15),
                       # steady runs: nothing drifts over their last 5 ns
                       "gain_drift_db": pytest.approx(0.0, abs=1e-6),
                       "body_drift_mv": pytest.approx(0.0, abs=1e-6)}


# RUN LENGTH AND DRIFT

def test_run_too_short_for_a_pumped_body_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS, junction_at=17.3, oxide_at=18.6)
    path = tmp_path / "compression_0.txt"
    table = np.loadtxt(path)
    np.savetxt(path, table[table[:, 0] >= RUN - 3e-9], fmt="%.9e")  # the last 3 ns alone
    assert compression.main([str(tmp_path)]) == 1
    assert "shorter than the 20 ns in which a pumped body settles" in capsys.readouterr().err


def test_known_drifts_of_the_runs_that_set_the_figures(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS, junction_at=17.3, oxide_at=18.6)
    # at 14 dBm the output grows 1% (0.0864 dB) and the body of the first
    # junction falls 7 mV over the last 5 ns; at 25 dBm, above the rated
    # power, a larger drift is left out
    for power, growth, fall in ((14, 0.01, 0.007), (25, 0.2, 0.3)):
        path = tmp_path / f"compression_{power}.txt"
        table = np.loadtxt(path)
        time = table[:, 0]
        scale = 1 + growth * np.clip((time - (RUN - 5e-9)) / 4e-9, 0, 1)
        table[:, 1] = 1.65 + (table[:, 1] - 1.65) * scale
        np.savetxt(path, table, fmt="%.9e")
        path = tmp_path / f"stress_{power}.txt"
        table = np.loadtxt(path)
        table[:, 5] -= fall * np.clip((time - (RUN - 5e-9)) / 4e-9, 0, 1)
        np.savetxt(path, table, fmt="%.9e")
    assert compression.main([str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["gain_drift_db"] == pytest.approx(20 * math.log10(1.01), abs=0.002)
    assert printed["body_drift_mv"] == pytest.approx(7.0, abs=0.05)


# JUNCTION AND OXIDE

@pytest.mark.parametrize("late", [False, True])
def test_known_stress_powers(tmp_path, late):
    write_stress(tmp_path, POWERS, junction_at=14.5, oxide_at=17.2, late=late)
    result = compression.measure_stress(tmp_path, POWERS)
    assert result == {"junction": (pytest.approx(14.5, abs=0.05), False),
                      "oxide": (pytest.approx(17.2, abs=0.05), False)}


def test_peaks_of_a_known_run(tmp_path):
    write_stress(tmp_path, [16], junction_at=16.0, oxide_at=19.0)
    junctions = compression.read_junctions(tmp_path / compression.JUNCTIONS)
    forward, oxide = compression.peak_stress(tmp_path / "stress_16.txt", junctions)
    # a swapped sign would give -3.5 V, a doubled swing 2.5 V
    assert forward == pytest.approx(0.5, abs=0.01)
    assert oxide == pytest.approx(1.65 + 1.65 * swing(16) / swing(19), abs=0.01)


def test_only_the_last_window_counts(tmp_path):
    write_stress(tmp_path, [16], junction_at=16.0)
    path = tmp_path / "stress_16.txt"
    table = np.loadtxt(path)
    table[10, 5] = 5.0  # a body spike in the first nanosecond, before the window
    np.savetxt(path, table, fmt="%.9e")
    junctions = compression.read_junctions(tmp_path / compression.JUNCTIONS)
    assert compression.peak_stress(path, junctions)[0] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("junction_at, oxide_at", [(15.5, 18.5), (18.5, 15.5)])
def test_rated_power_is_the_lowest(tmp_path, capsys, junction_at, oxide_at):
    write_sweep(tmp_path, POWERS, 40.0)
    write_stress(tmp_path, POWERS, junction_at=junction_at, oxide_at=oxide_at)
    assert compression.main([str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["p_max_in_dbm"] == pytest.approx(15.5, abs=0.05)


def test_crossing_picks_the_first_in_either_order():
    powers = [10, 11, 12, 13, 14]
    peaks = [0.1, 0.3, 0.7, 0.4, 0.9]
    assert compression.first_crossing(powers, peaks, 0.5) == pytest.approx(11.5)
    assert compression.first_crossing(powers[::-1], peaks[::-1], 0.5) == pytest.approx(11.5)


def test_stress_never_reached_gives_the_top_as_a_bound(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS, junction_at=17.0, oxide_at=45.0)
    assert compression.main([str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["p_oxide_dbm"] == 30
    assert "3.3 V across a gate oxide up to 30 dBm" in captured.err


def test_stress_reached_at_the_lowest_power_fails(tmp_path):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS, junction_at=-12.0)
    assert compression.main([str(tmp_path)]) == 1


def test_missing_stress_file_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS)
    (tmp_path / "stress_14.txt").unlink()
    assert compression.main([str(tmp_path)]) == 1
    assert "missing [14.0]" in capsys.readouterr().err


def test_stress_file_with_one_vector_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS)
    table = np.loadtxt(tmp_path / "stress_12.txt")
    np.savetxt(tmp_path / "stress_12.txt", table[:, :2], fmt="%.9e")
    assert compression.main([str(tmp_path)]) == 1
    assert "1 vectors, expected 5" in capsys.readouterr().err


def test_garbled_stress_file_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS)
    (tmp_path / "stress_13.txt").write_text("0.0 -1.5 0.0 1.65\n1e-12 -1.4 1e-12 oops\n")
    assert compression.main([str(tmp_path)]) == 1
    assert "not a numeric row" in capsys.readouterr().err


def test_no_folder_and_no_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compression.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# SWEEP PLAN

def write_runs(folder, powers, p1db_in=22.0, junction_at=19.5, oxide_at=18.6):
    write_sweep(folder, powers, p1db_in)
    write_stress(folder, powers, junction_at=junction_at, oxide_at=oxide_at)


def planned_sweep(folder, passes=5, **known):
    """Run the plan as the deck does, pass by pass, and return every power run."""
    swept = []
    for _ in range(passes):
        powers = compression.plan(folder)
        write_runs(folder, powers, **known)
        swept += powers
    return swept


def test_first_pass_is_small_signal_and_coarse(tmp_path):
    assert compression.plan(tmp_path) == [-10, -5, 0, 12, 18, 24]


@pytest.mark.parametrize("known", [dict(p1db_in=22.0, junction_at=19.5, oxide_at=18.6),
                                   dict(p1db_in=16.3, junction_at=27.2, oxide_at=13.4),
                                   dict(p1db_in=28.7, junction_at=9.1, oxide_at=24.5)])
def test_planned_sweep_gives_the_figures_of_the_full_sweep(tmp_path, capsys, known):
    swept = planned_sweep(tmp_path, **known)
    assert compression.plan(tmp_path) == []
    assert len(swept) == len(set(swept)) <= 15
    assert compression.main([str(tmp_path)]) == 0
    planned = figures(capsys.readouterr().out)

    full = tmp_path / "full"
    full.mkdir()
    write_runs(full, [-10, -5] + list(range(0, 31)), **known)
    assert compression.main([str(full)]) == 0
    assert planned == pytest.approx(figures(capsys.readouterr().out), abs=1e-9)
    assert planned["p1db_in_dbm"] == pytest.approx(known["p1db_in"], abs=0.15)
    assert planned["p_junction_dbm"] == pytest.approx(known["junction_at"], abs=0.05)
    assert planned["p_oxide_dbm"] == pytest.approx(known["oxide_at"], abs=0.05)


def test_planned_sweep_stops_at_the_top_and_prints_bounds(tmp_path, capsys):
    swept = planned_sweep(tmp_path, p1db_in=40.0, junction_at=38.0, oxide_at=45.0)
    assert sorted(swept) == [-10, -5, 0, 12, 18, 24, 30]
    assert compression.main([str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out) == {"p1db_in_dbm": 30, "p_junction_dbm": 30, "p_oxide_dbm": 30, "p_max_in_dbm": 30,
                                     "gain_drift_db": pytest.approx(0.0, abs=1e-6),
                                     "body_drift_mv": pytest.approx(0.0, abs=1e-6)}
    assert captured.err.count("printed as a lower bound") == 3


def test_figure_between_coarse_runs_fails(tmp_path, capsys):
    write_runs(tmp_path, [-10, -5, 0, 12, 18, 24, 30], p1db_in=22.0, junction_at=19.5, oxide_at=35.0)
    assert compression.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "p1db at" in captured.err and "between runs at 18 and 24 dBm" in captured.err


def test_bound_below_the_top_fails(tmp_path, capsys):
    write_runs(tmp_path, [-10, -5, 0, 12, 18, 24], p1db_in=40.0, junction_at=38.0, oxide_at=45.0)
    assert compression.main([str(tmp_path)]) == 1
    assert "not reached up to 24 dBm" in capsys.readouterr().err


def test_sweep_without_its_first_pass_fails(tmp_path, capsys):
    write_runs(tmp_path, [-10, -5, 0] + list(range(19, 31)), p1db_in=22.0, junction_at=25.0, oxide_at=23.0)
    assert compression.main([str(tmp_path)]) == 1
    assert "no runs at 12 18 dBm of the first pass" in capsys.readouterr().err


def test_plan_file_is_an_ngspice_script(tmp_path, capsys):
    plan = tmp_path / "plan_1.sp"
    assert compression.main([str(tmp_path), "--plan", str(plan)]) == 0
    assert plan.read_text().splitlines() == ["*ng_script", ".control", "set sweep = ( -10 -5 0 12 18 24 )", ".endc"]
    assert "6 runs at -10 -5 0 12 18 24 dBm" in capsys.readouterr().out


def test_resolved_sweep_plans_an_empty_pass(tmp_path, capsys):
    planned_sweep(tmp_path)
    plan = tmp_path / "plan_6.sp"
    assert compression.main([str(tmp_path), "--plan", str(plan)]) == 0
    assert "set sweep = (  )" in plan.read_text()
    assert "sweep resolved" in capsys.readouterr().out


def test_plan_from_a_garbled_run_is_an_ngspice_error(tmp_path, capsys):
    write_runs(tmp_path, [-10, -5, 0, 12, 18, 24])
    (tmp_path / "compression_18.txt").write_text("0.0 1.65\n1e-12 garbage\n")
    plan = tmp_path / "plan_2.sp"
    assert compression.main([str(tmp_path), "--plan", str(plan)]) == 1
    assert capsys.readouterr().out.startswith("Error: compression plan:")
    assert not plan.exists()


def test_plan_without_stress_files_fails(tmp_path, capsys):
    write_sweep(tmp_path, [-10, -5, 0, 12, 18, 24])
    assert compression.main([str(tmp_path), "--plan", str(tmp_path / "plan_2.sp")]) == 1
    assert "stress files do not match" in capsys.readouterr().out


@pytest.mark.parametrize("power, width", [(18.0, 0.0), (19.5, 1.0), (21.0, 4.0)])
def test_interval_width(power, width):
    assert compression.interval_width([24, 18, 0, 19, 20], power) == width


def test_interval_outside_the_sweep_fails():
    with pytest.raises(compression.MeasureError):
        compression.interval_width([0, 12, 18], 19.0)


# JUNCTIONS AGAINST THEIR OWN BODY
# The TX node swings at the available voltage about mid-rail, so a body at
# level b forward-biases it by 0.5 V when the swing reaches 1.65 + 0.5 - b.

SWEEP_1DB = list(range(-10, 31))


def onset_dbm(peak_volts):
    """Available power whose peak swing into 50 ohm is peak_volts."""
    return 10 * math.log10(peak_volts ** 2 / (2 * 50 * 1e-3))


def write_body_runs(folder, powers, body_level=0.0, body_rides=False, rx_junction=None):
    """Stress files of the TX node against its body, and optionally an RX junction listed first or last.

    With body_rides the body sits at the node's mid-rail level, as a body fed
    from mid-rail does. rx_junction is (node level, body level, listed first).
    """
    time = run_time()
    wave = np.sin(2 * math.pi * 10e9 * time)
    for power in powers:
        node = 1.65 - swing(power) * wave
        body = np.full_like(time, 1.65 if body_rides else body_level)
        junctions = [("xdut.tx_node", node, "xdut.body_tx", body)]
        if rx_junction is not None:
            node_level, body_level_rx, first = rx_junction
            rx = ("xdut.rx_node", np.full_like(time, node_level), "xdut.body_rx", np.full_like(time, body_level_rx))
            junctions = [rx] + junctions if first else junctions + [rx]
        write_junctions(folder, time, np.full_like(time, 1.0), junctions, power)


@pytest.mark.parametrize("body_level", [0.0, -0.3])
def test_body_below_vss_shifts_the_onset(tmp_path, body_level):
    write_body_runs(tmp_path, SWEEP_1DB, body_level=body_level)
    power, bound = compression.measure_stress(tmp_path, SWEEP_1DB)["junction"]
    assert not bound
    assert power == pytest.approx(onset_dbm(1.65 + 0.5 - body_level), abs=0.05)


def test_body_0_3_v_below_vss_moves_the_onset_by_1_13_db(tmp_path):
    at_vss, below = tmp_path / "vss", tmp_path / "below"
    at_vss.mkdir(), below.mkdir()
    write_body_runs(at_vss, SWEEP_1DB, body_level=0.0)
    write_body_runs(below, SWEEP_1DB, body_level=-0.3)
    shift = (compression.measure_stress(below, SWEEP_1DB)["junction"][0]
             - compression.measure_stress(at_vss, SWEEP_1DB)["junction"][0])
    assert shift == pytest.approx(20 * math.log10(2.45 / 2.15), abs=0.05)


def test_body_above_the_node_forward_biases_where_vss_would_not(tmp_path):
    riding, at_vss = tmp_path / "riding", tmp_path / "vss"
    riding.mkdir(), at_vss.mkdir()
    write_body_runs(riding, [10], body_rides=True)
    write_body_runs(at_vss, [10], body_level=0.0)
    junctions = [("xdut.tx_node", "xdut.body_tx")]
    # 1 V of peak swing: 1 V forward against a mid-rail body, 0.65 V reverse against vss
    assert compression.peak_stress(riding / "stress_10.txt", junctions)[0] == pytest.approx(swing(10), abs=0.01)
    assert compression.peak_stress(at_vss / "stress_10.txt", junctions)[0] == pytest.approx(swing(10) - 1.65,
                                                                                            abs=0.01)
    write_body_runs(riding, SWEEP_1DB, body_rides=True)
    assert compression.measure_stress(riding, SWEEP_1DB)["junction"][0] == pytest.approx(onset_dbm(0.5), abs=0.05)


@pytest.mark.parametrize("rx_first", [False, True])
def test_worst_junction_in_either_order(tmp_path, rx_first):
    # RX body 0.2 V above its node: the worse junction at 0 dBm (0.32 V of TX swing)
    # is TX, at -10 dBm (0.1 V) it is RX
    write_body_runs(tmp_path, [-10, 0], body_rides=True, rx_junction=(1.65, 1.85, rx_first))
    junctions = compression.read_junctions(tmp_path / compression.JUNCTIONS)
    assert [node for node, _ in junctions] == (["xdut.rx_node", "xdut.tx_node"] if rx_first
                                               else ["xdut.tx_node", "xdut.rx_node"])
    oxide, peaks = compression.junction_peaks(tmp_path / "stress_0.txt", junctions)
    assert list(peaks) == pytest.approx([0.2, swing(0)][::1 if rx_first else -1], abs=0.005)
    assert oxide == pytest.approx(1.0)
    assert compression.peak_stress(tmp_path / "stress_0.txt", junctions)[0] == pytest.approx(swing(0), abs=0.005)
    assert compression.peak_stress(tmp_path / "stress_-10.txt", junctions)[0] == pytest.approx(0.2, abs=0.005)


def test_junction_list_without_its_last_body_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS)
    (tmp_path / compression.JUNCTIONS).write_text("xdut.tx_node vss xdut.rx_node\n")
    assert compression.main([str(tmp_path)]) == 1
    assert "xdut.rx_node has no body" in capsys.readouterr().err


def test_missing_junction_list_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS)
    (tmp_path / compression.JUNCTIONS).unlink()
    assert compression.main([str(tmp_path)]) == 1
    assert "cannot read the junction list" in capsys.readouterr().err


def test_junction_list_longer_than_the_runs_fails(tmp_path, capsys):
    write_sweep(tmp_path, POWERS, 16.0)
    write_stress(tmp_path, POWERS)
    (tmp_path / compression.JUNCTIONS).write_text("xdut.tx_node vss xdut.rx_node vss xdut.ant_node vss\n")
    assert compression.main([str(tmp_path)]) == 1
    assert "5 vectors, expected 7" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "vss vss\n"])
def test_empty_or_self_bodied_junction_list_fails(tmp_path, text):
    path = tmp_path / compression.JUNCTIONS
    path.write_text(text)
    with pytest.raises(compression.MeasureError):
        compression.read_junctions(path)
