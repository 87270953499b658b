import math

import pytest

from measure import burst_settle
from measure.tonefit import MeasureError
from test_sequence import expected_settle, schedule, synthesise


def run(folder):
    return burst_settle.measure(folder / "sequence_main.txt", folder / "sequence_ref_receive.txt")


def burst_files(folder):
    (folder / "sequence_main.txt").rename(folder / "sequence_burst_main.txt")
    (folder / "sequence_ref_receive.txt").rename(folder / "sequence_burst_reference.txt")


# KNOWN ANSWERS

def test_settle_time_and_offset(tmp_path):
    synthesise(schedule(("transmit", 40, 0, 0), ("receive", 50, 3.0, 4.0)), tmp_path)
    figures = run(tmp_path)
    assert figures["burst_settle_to_receive_ns"] == pytest.approx(expected_settle(3.0, 4.0), abs=0.3)
    # 3 dB decaying with 4 ns, read through the window that ends 20 ns after the make edge
    assert figures["burst_offset_at_20ns_db"] == pytest.approx(3.0 * math.exp(-19.5 / 4.0), rel=0.1)


def test_offset_keeps_its_sign(tmp_path):
    # a loss below the final one gives a negative offset
    synthesise(schedule(("transmit", 40, 0, 0), ("receive", 50, -3.0, 10.0)), tmp_path)
    figures = run(tmp_path)
    assert figures["burst_offset_at_20ns_db"] == pytest.approx(-3.0 * math.exp(-19.5 / 10.0), rel=0.1)


@pytest.mark.parametrize("first, second", [(2.0, 4.0), (4.0, 2.0)])
def test_worst_of_two_switches_in_both_orders(tmp_path, first, second):
    synthesise(schedule(("transmit", 40, 0, 0), ("receive", 50, 3.0, first),
                        ("transmit", 40, 0, 0), ("receive", 50, 3.0, second)), tmp_path)
    assert run(tmp_path)["burst_settle_to_receive_ns"] == pytest.approx(expected_settle(3.0, 4.0), abs=0.3)


def test_receive_after_isolate_is_not_counted(tmp_path):
    synthesise(schedule(("isolate", 40, 0, 0), ("receive", 50, 3.0, 4.0),
                        ("transmit", 40, 0, 0), ("receive", 50, 3.0, 2.0)), tmp_path)
    assert run(tmp_path)["burst_settle_to_receive_ns"] == pytest.approx(expected_settle(3.0, 2.0), abs=0.3)


# MISSING AND GARBLED INPUT

def test_no_switch_from_transmit_fails(tmp_path):
    synthesise(schedule(("isolate", 40, 0, 0), ("receive", 50, 3.0, 2.0)), tmp_path)
    with pytest.raises(MeasureError):
        run(tmp_path)


def test_never_settling_fails(tmp_path):
    synthesise(schedule(("transmit", 40, 0, 0), ("receive", 50, 3.0, 40.0)), tmp_path)
    with pytest.raises(MeasureError):
        run(tmp_path)


def test_missing_reference_fails_from_the_command_line(tmp_path, capsys):
    synthesise(schedule(("transmit", 40, 0, 0), ("receive", 50, 3.0, 2.0)), tmp_path)
    burst_files(tmp_path)
    sound_logs(tmp_path)
    (tmp_path / "sequence_burst_reference.txt").unlink()
    assert burst_settle.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_table_fails_from_the_command_line(tmp_path):
    synthesise(schedule(("transmit", 40, 0, 0), ("receive", 50, 3.0, 2.0)), tmp_path)
    burst_files(tmp_path)
    with open(tmp_path / "sequence_burst_main.txt", "a") as handle:
        handle.write("1.0e-7 garbled\n")
    assert burst_settle.main([str(tmp_path)]) == 1


def sound_logs(folder):
    for name in ("run.log", "sequence_burst_reference.log"):
        (folder / name).write_text("Note: Simulation executed from .control section\n")


def test_command_line_prints_the_figures(tmp_path, capsys):
    synthesise(schedule(("transmit", 40, 0, 0), ("receive", 50, 3.0, 2.0)), tmp_path)
    burst_files(tmp_path)
    sound_logs(tmp_path)
    assert burst_settle.main([str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["burst_settle_to_receive_ns", "burst_offset_at_20ns_db"]


def test_failed_operating_point_of_the_main_run_fails(tmp_path, capsys):
    synthesise(schedule(("transmit", 40, 0, 0), ("receive", 50, 3.0, 2.0)), tmp_path)
    burst_files(tmp_path)
    sound_logs(tmp_path)
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert burst_settle.main([str(tmp_path)]) == 1
    assert "fell back to a transient one" in capsys.readouterr().err
