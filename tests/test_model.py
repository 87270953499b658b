import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.tonefit import MeasureError
from model import bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


# TWO-PORTS

def test_two_3db_attenuators_make_6db():
    chain = bench.cascade(bench.attenuator(3.0), bench.attenuator(3.0))
    assert bench.db(chain[1, 0]) == pytest.approx(-6.0, abs=1e-9)
    assert abs(chain[0, 0]) < 1e-12


def test_matched_line_keeps_loss_and_turns_phase():
    chain = bench.cascade(bench.attenuator(3.0), bench.line(math.pi / 2))
    assert bench.db(chain[1, 0]) == pytest.approx(-3.0, abs=1e-9)
    assert np.angle(chain[1, 0]) == pytest.approx(-math.pi / 2, abs=1e-9)
    assert abs(chain[0, 0]) < 1e-12


def test_series_resistor_known_answer():
    # 50 ohm in series between 50 ohm ports: S21 = 2 / 3, S11 = 1 / 3
    s = bench.abcd_to_s(np.array([[1, 50.0], [0, 1]], dtype=complex))
    assert s[1, 0] == pytest.approx(2 / 3)
    assert s[0, 0] == pytest.approx(1 / 3)
    assert bench.s_to_abcd(s) == pytest.approx(np.array([[1, 50.0], [0, 1]]))


def test_mismatch_between_blocks_is_counted():
    # A 100 ohm quarter-wave line between attenuators reflects, so the chain loses more than 6 dB.
    chain = bench.cascade(bench.attenuator(3.0), bench.line(math.pi / 2, z=100.0), bench.attenuator(3.0))
    reflection = (100.0 ** 2 / 50.0 - 50.0) / (100.0 ** 2 / 50.0 + 50.0)  # quarter-wave into 50 ohm: 200 ohm
    assert bench.db(chain[1, 0]) == pytest.approx(-6.0 + 10 * math.log10(1 - reflection ** 2), abs=1e-9)


def test_order_and_direction_of_blocks():
    shunt = bench.abcd_to_s(np.array([[1, 0], [1 / 25.0, 1]], dtype=complex))
    forward = bench.cascade(bench.attenuator(6.0), shunt)
    backward = bench.cascade(bench.reverse(shunt), bench.attenuator(6.0))
    assert forward[1, 0] == pytest.approx(backward[1, 0])
    assert forward[0, 0] == pytest.approx(backward[1, 1])
    assert abs(forward[0, 0] - forward[1, 1]) > 0.1


def test_cascade_refuses_what_is_not_a_two_port():
    with pytest.raises(MeasureError):
        bench.cascade(np.eye(3))
    with pytest.raises(MeasureError):
        bench.cascade(np.array([[0, np.nan], [1, 0]]))
    with pytest.raises(MeasureError):
        bench.cascade(np.array([[1, 0], [0, 1]]))  # no transmission
    with pytest.raises(MeasureError):
        bench.cascade()


@pytest.mark.parametrize("first, second", [(-3.0, -3.5), (-3.5, -3.0)])
def test_worst_error_in_both_orders(first, second):
    cascaded = {("transmit", "tx_ant"): 10 ** (first / 20), ("isolate", "tx_rx"): 10 ** (-40 / 20)}
    transistors = {("transmit", "tx_ant"): 10 ** (second / 20), ("isolate", "tx_rx"): 10 ** (-40.1 / 20)}
    error, key = bench.worst_error(cascaded, transistors)
    assert error == pytest.approx(0.5)
    assert key == ("transmit", "tx_ant")


def test_worst_error_needs_the_same_paths():
    with pytest.raises(MeasureError):
        bench.worst_error({("transmit", "tx_ant"): 0.5}, {("receive", "ant_rx"): 0.5})


# COMPRESSION

def test_power_and_amplitude():
    assert bench.amplitude_of_dbm(10.0) == pytest.approx(1.0)  # 10 mW across 50 ohm
    assert bench.dbm_of_amplitude(1.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        bench.dbm_of_amplitude(0.0)


def test_tanh_path_loses_1db_at_its_p1db():
    gain = 10 ** (-3.5 / 20)
    small = bench.tanh_path(gain, 24.0, 1e-4) / 1e-4
    at_p1db = bench.tanh_path(gain, 24.0, bench.amplitude_of_dbm(24.0)) / bench.amplitude_of_dbm(24.0)
    assert 20 * math.log10(small) == pytest.approx(-3.5, abs=1e-6)
    assert 20 * math.log10(at_p1db / small) == pytest.approx(-1.0, abs=1e-6)


def tanh_sweep(powers, p1db_dbm, gain_db=-3.5):
    gain = 10 ** (gain_db / 20)
    amplitudes = np.array([bench.amplitude_of_dbm(power) for power in powers])
    return [bench.dbm_of_amplitude(out) for out in bench.tanh_path(gain, p1db_dbm, amplitudes)]


def test_p1db_of_a_known_tanh():
    # tanh already loses 0.009 dB at 0 dBm with a 21 dBm P1dB, so the reference run is lower.
    powers = [-20.0] + list(np.arange(10.0, 30.0, 0.25))
    assert bench.p1db_from_sweep(powers, tanh_sweep(powers, 21.0), -20.0) == pytest.approx(21.0, abs=0.02)


def test_p1db_takes_the_small_signal_run_as_reference():
    powers = [0.0, 20.0, 24.0, 26.0, 28.0]
    outputs = tanh_sweep(powers, 24.0)
    shuffled = [4, 0, 2, 1, 3]
    found = bench.p1db_from_sweep([powers[i] for i in shuffled], [outputs[i] for i in shuffled], 0.0)
    assert found == pytest.approx(24.0, abs=0.3)


def test_p1db_none_when_never_compressed_and_errors_when_garbled():
    powers = [0.0, 10.0, 15.0]
    assert bench.p1db_from_sweep(powers, tanh_sweep(powers, 30.0), 0.0) is None
    with pytest.raises(MeasureError):
        bench.p1db_from_sweep([0.0, 10.0], [1.0], 0.0)
    with pytest.raises(MeasureError):
        bench.p1db_from_sweep([0.0, 10.0], [1.0, float("nan")], 0.0)
    with pytest.raises(MeasureError):
        bench.p1db_from_sweep([5.0, 10.0], [1.0, 6.0], 0.0)  # no small-signal run
    with pytest.raises(MeasureError):
        bench.p1db_from_sweep([0.0, 10.0, 10.0], [-3.5, 6.5, 6.5], 0.0)


# SETTLING

def response(times, edge, delay, tau, initial, final):
    after = times - edge - delay
    return np.where(after < 0, initial, final + (initial - final) * np.exp(-np.clip(after, 0, None) / tau))


@pytest.mark.parametrize("initial, final", [(0.01, 0.7), (0.7, 0.35)])
def test_first_order_fit_of_a_known_exponential(initial, final):
    edge = 11e-9
    times = np.arange(edge + 0.05e-9, edge + 40e-9, 0.1e-9)
    gains = response(times, edge, 1.5e-9, 3e-9, initial, final)
    delay, tau = bench.first_order_fit(times, gains, edge, initial, final)
    assert delay == pytest.approx(1.5e-9, abs=0.03e-9)
    assert tau == pytest.approx(3e-9, rel=0.02)


def test_first_order_fit_of_a_run_that_ends_between_the_bands():
    edge = 0.0
    times = np.arange(0.05e-9, 16e-9, 0.1e-9)  # ends 0.2 dB from final
    gains = response(times, edge, 1e-9, 4e-9, 0.01, 0.7)
    delay, tau = bench.first_order_fit(times, gains, edge, 0.01, 0.7)
    assert delay == pytest.approx(1e-9, abs=0.05e-9)
    assert tau == pytest.approx(4e-9, rel=0.03)


def test_first_order_fit_of_a_step_gives_no_negative_delay():
    times = np.arange(0.05e-9, 30e-9, 0.1e-9)
    gains = 0.7 - 0.3 * np.exp(-times / 2e-9)  # starts half way, no delay
    delay, tau = bench.first_order_fit(times, gains, 0.0, 0.01, 0.7)
    assert delay >= 0
    assert tau > 0


def test_first_order_fit_fails_on_a_response_that_never_arrives():
    times = np.arange(0.05e-9, 30e-9, 0.1e-9)
    gains = np.full_like(times, 0.3)
    with pytest.raises(MeasureError):
        bench.first_order_fit(times, gains, 0.0, 0.01, 0.7)
    with pytest.raises(MeasureError):
        bench.first_order_fit(times, np.where(times > 5e-9, 0.7, -1.0), 0.0, 0.01, 0.7)


def test_window_gains_of_a_known_step():
    step = 2e-12
    time = np.arange(0, 10e-9 + step / 2, step)
    source = 0.2 * np.sin(2 * math.pi * 10e9 * time)
    gain = np.where(time < 5e-9, 0.1, 0.6)
    output = gain * 0.1 * np.sin(2 * math.pi * 10e9 * time + 0.3)
    centres, gains = bench.window_gains(time, source, output, 1e-9, 9e-9)
    assert gains[centres < 4.7e-9] == pytest.approx(0.1, rel=1e-3)
    assert gains[centres > 5.3e-9] == pytest.approx(0.6, rel=1e-3)


# NGSPICE OUTPUT

GOOD_LOG = """
No. of Data Rows : 1
s_1_1 = -5.266357863e-01,-4.515113137e-01
s_1_2 = 3.4223931148e-01,-4.392231238e-01
s_2_1 = 3.4223931183e-01,-4.392231219e-01
s_2_2 = -5.533320063e-01,-4.663453729e-01
"""
NAMES = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]


def test_read_complex_and_matrix():
    values = bench.read_complex(GOOD_LOG, NAMES)
    s = bench.s_matrix(values, "", 1, 2)
    assert s[1, 0] == pytest.approx(complex(0.34223931183, -0.4392231219))
    assert s[0, 1] == pytest.approx(complex(0.34223931148, -0.4392231238))


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("s_2_1 = 3.4223931183e-01,-4.392231219e-01\n", ""),  # missing
    GOOD_LOG + "s_2_1 = 1.0,0.0\n",  # twice
    GOOD_LOG.replace("-4.392231219e-01", "nan"),  # garbled
    GOOD_LOG.replace("3.4223931183e-01,", "3.42.23e-01,"),  # garbled
    "",
])
def test_read_complex_fails_on_a_bad_log(log):
    with pytest.raises(MeasureError):
        bench.read_complex(log, NAMES)


def test_read_real_and_its_failures():
    assert bench.read_real("il_transmit_model_db = 3.5\n", ["il_transmit_model_db"]) == {"il_transmit_model_db": 3.5}
    for text in ["", "il_transmit_model_db = inf\n", "il_transmit_model_db = 3.5\nil_transmit_model_db = 3.5\n"]:
        with pytest.raises(MeasureError):
            bench.read_real(text, ["il_transmit_model_db"])


@pytest.mark.parametrize("line", ["Error: no such vector s_9_9", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 12 : vp3 p3 0", "ngspice.c: simulation(s) aborted",
                                  "Note: Transient op started"])
def test_check_log_finds_errors(line):
    with pytest.raises(bench.BenchError):
        bench.check_log("Note: fine\n" + line + "\n", "deck")
    bench.check_log("Note: Dynamic gmin stepping completed\n", "deck")


# NETLISTS

def test_core_block_is_the_top_level_less_its_matches():
    lines, matches = bench.top_level(CASES / "model_top.spice")
    assert matches["ant"] == ("xmatch_ant", "ant", "ant_node", "port_match_ant")
    core = bench.core_block(lines, matches)
    header = core.splitlines()[0]
    assert header.startswith(".subckt core_block tx_node ant_node rx_node en_tx_series")
    # the supplies and both grounds of tr_switch, in its order
    assert header.endswith(" en_loop_rx vdd vdd_logic vss vss_rf")
    assert "xmatch" not in core
    assert "xcore tx_node" in core and core.rstrip().endswith(".ends core_block")


def test_top_level_without_its_shunt_ground_fails(tmp_path):
    old = (CASES / "model_top.spice").read_text()
    path = tmp_path / "top.spice"
    path.write_text(old.replace(" vdd vdd_logic vss vss_rf\n", " vdd vdd_logic vss\n"))
    lines, _ = bench.top_level(path)
    with pytest.raises(bench.BenchError, match="without vdd, vdd_logic or vss or vss_rf"):
        bench.supplies(lines)


def test_top_level_without_a_match_fails():
    with pytest.raises(bench.BenchError):
        bench.top_level(CASES / "model_top_no_ant_match.spice")


def test_block_decks_cover_every_mode_and_path(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(bench, "TAP", CASES / "body_tap.spice")
    decks = bench.block_decks()
    next(decks)
    found = {name: deck for name, deck, *_ in decks}
    assert sorted(found) == sorted(["port_match", "port_match_ant"]
                                   + [f"{mode}_{path}" for mode in bench.MODES for path in bench.PATHS])
    # a core deck: both grounds with their own return, the wells started at
    # their feeds in its mode and read beside them at its operating point
    deck = found["transmit_tx_ant"]
    assert "lgnd vss 0 1p" in deck and "lgnd_rf vss_rf 0 1p" in deck
    assert ".nodeset v(xcore.body_tx_series)={0.500000*vdd}" in deck
    assert ".nodeset v(xcore.body_tx_shunt)=0" in deck
    control = deck.split(".control")[1]
    assert control.index("op\n") < control.index(">> levels_block_transmit_tx_ant.txt") < control.index("sp lin")


def test_decks_include_the_levels_above_the_core():
    levels = bench.levels_above()
    assert [Path(level).name for level in levels] == ["rf_core_wells.spice", "rf_core_wires.spice"]
    assert all(Path(level).is_file() for level in levels)


def test_whole_and_transient_decks_follow_the_pins(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(bench, "TAP", CASES / "body_tap.spice")
    whole, _, _ = bench.whole_deck("loopback")
    assert "vdd vdd_logic vss vss_rf tr_switch" in whole and "lgnd_rf vss_rf 0 1p" in whole
    assert ".nodeset v(xdut.body_ant_shunt)={0.500000*vdd}" in whole
    switching = bench.switching_deck()
    assert "lgnd_rf vss_rf 0 50p" in switching and "rgnd_rf vss_rf 0 100" in switching
    # the switching run starts in receive and is read at its first point
    assert ".nodeset v(xdut.body_rx_series)={0.500000*vdd}" in switching
    assert "let switching_rx_series_body = well_level[0]" in switching
    assert "save v(tx_src) v(ant) v(xdut.xcore.level)" in switching


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1


# MODEL IN ICARUS



def test_model_known_answers(tmp_path):
    binary = tmp_path / "response.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(bench.MODEL),
                    str(CASES / "model_response_tb.sv")], check=True, capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    names = ["loss_isolate_db", "loss_in_delay_db", "loss_one_tau_db", "loss_transmit_db", "loss_tx_rx_transmit_db",
             "loss_ant_tx_db", "gain_at_p1db_db", "loss_no_mode_db", "ant_out_unpowered", "loss_unpowered_db",
             "ant_out_logic_unpowered", "loss_at_low_supplies_db"]
    found = bench.read_real(text, names)
    transmit, isolate = 10 ** (-3 / 20), 10 ** (-40 / 20)
    one_tau = transmit + (isolate - transmit) * math.exp(-1)
    assert found["loss_isolate_db"] == pytest.approx(40.0, abs=1e-4)
    assert found["loss_in_delay_db"] == pytest.approx(40.0, abs=1e-4)
    assert found["loss_one_tau_db"] == pytest.approx(-20 * math.log10(one_tau), abs=0.01)
    assert found["loss_transmit_db"] == pytest.approx(3.0, abs=1e-4)
    assert found["loss_tx_rx_transmit_db"] == pytest.approx(25.0, abs=1e-4)
    assert found["loss_ant_tx_db"] == pytest.approx(3.0, abs=1e-4)
    assert found["gain_at_p1db_db"] == pytest.approx(-4.0, abs=1e-3)
    assert found["loss_no_mode_db"] == pytest.approx(40.0, abs=1e-3)
    assert found["ant_out_unpowered"] == 0.0
    assert found["loss_unpowered_db"] == 1000.0
    assert found["ant_out_logic_unpowered"] == 0.0
    assert found["loss_at_low_supplies_db"] == pytest.approx(3.0, abs=1e-4)
    assert "warning" in text


def test_model_run_reads_its_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "2.97")
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.08")
    gains = {(mode, path): 10 ** (-30 / 20) for mode in bench.MODES for path in bench.PATHS}
    gains["transmit", "tx_ant"] = 10 ** (-3.7 / 20)
    parameters = bench.model_parameters(gains, 25.0, 1e-9, 2e-9)
    assert bench.run_model(tmp_path, parameters) == pytest.approx(3.7, abs=1e-4)


def test_model_run_fails_on_a_bad_parameter(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, {"S21_TX_ANT_NOWHERE_DB": -3.0})


def test_model_run_fails_below_the_supply_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    gains = {(mode, path): 0.5 for mode in bench.MODES for path in bench.PATHS}
    with pytest.raises((bench.BenchError, MeasureError)):
        bench.run_model(tmp_path, bench.model_parameters(gains, 25.0, 1e-9, 2e-9))


def test_model_run_at_its_defaults_ignores_a_parameter_file(tmp_path):
    model = tmp_path / "tr_switch_model.sv"
    shutil.copy(bench.MODEL, model)
    bench.write_parameters(tmp_path / "defaults.svh", {"S21_TX_ANT_TRANSMIT_DB": -2.6})
    bench.write_defaults(tmp_path / "defaults.svh", "a test run", model)
    folder = tmp_path / "run"
    folder.mkdir()
    assert bench.run_model(folder, model=model) == pytest.approx(2.6, abs=1e-4)

    gains = {(mode, path): 10 ** (-30 / 20) for mode in bench.MODES for path in bench.PATHS}
    gains["transmit", "tx_ant"] = 10 ** (-5.2 / 20)
    parameters = bench.model_parameters(gains, 25.0, 1e-9, 2e-9)
    assert bench.run_model(folder, parameters, model=model) == pytest.approx(5.2, abs=1e-4)
    assert bench.run_model(folder, model=model) == pytest.approx(2.6, abs=1e-4)


def test_shipped_model_gives_its_generated_transmit_loss(tmp_path):
    generated = re.search(r"parameter real S21_TX_ANT_TRANSMIT_DB\s*=\s*([-+0-9.]+),", bench.MODEL.read_text())
    assert generated
    assert bench.run_model(tmp_path) == pytest.approx(-float(generated.group(1)), abs=1e-4)


def test_model_run_at_its_defaults_fails_on_a_garbled_or_missing_model(tmp_path):
    model = tmp_path / "tr_switch_model.sv"
    text = bench.MODEL.read_text()
    model.write_text(re.sub(r"(S21_TX_ANT_TRANSMIT_DB\s*=\s*)[-+0-9.]+", r"\g<1>-3.5.2", text, count=1))
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, model=model)
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, model=tmp_path / "missing.sv")


def test_defaults_are_rewritten_from_a_run(tmp_path):
    model = tmp_path / "tr_switch_model.sv"
    shutil.copy(bench.MODEL, model)
    parameters = tmp_path / "model_parameters.svh"
    bench.write_parameters(parameters, {"S21_TX_ANT_TRANSMIT_DB": -3.25, "SETTLE_TAU_NS": 2.5})
    bench.write_defaults(parameters, "a test run", model)
    text = model.read_text()
    assert "parameter real S21_TX_ANT_TRANSMIT_DB = -3.250," in text
    assert "parameter real SETTLE_TAU_NS          = 2.500," in text
    assert "// From a test run" in text
    bench.write_parameters(parameters, {"NO_SUCH_PARAMETER": 1.0})
    with pytest.raises(bench.BenchError):
        bench.write_defaults(parameters, "a test run", model)
