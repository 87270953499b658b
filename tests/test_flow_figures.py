from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_timing_slow.log"
FAST = CASES / "flow_timing_fast.log"
ROUTE = CASES / "flow_route.json"


def corner(name, setup, hold, antenna=0):
    return figures.read_corner(
        f"flow_corner {name}\nflow_setup_slack_ns {setup}\nflow_hold_slack_ns {hold}\n"
        "flow_untimed 0\nflow_slew_violations 0\nflow_capacitance_violations 0\n"
        f"flow_fanout_violations 0\nflow_antenna_violations {antenna}\nflow_cells 10\n"
        "flow_cell_area_um2 100.0\nflow_core_area_um2 400.0\n")


def run(capsys, *args):
    status = figures.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, printed, captured.err


def test_known_answer(capsys):
    status, printed, _ = run(capsys, "--route", ROUTE, SLOW, FAST)
    assert status == 0
    assert printed["setup_slack_ns"] == "0.9590"
    assert printed["hold_slack_ns"] == "0.1420"
    assert printed["route_violations"] == "3"
    assert printed["drc_violations"] == "2"
    assert printed["antenna_violations"] == "1"
    assert printed["electrical_violations"] == "1"
    assert printed["setup_slack_fast_ns"] == "1.5696"
    assert printed["cell_count"] == "96"
    assert printed["core_area_um2"] == "5343.4000"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_each_slack_in_both_orders(order):
    corners = [corner("slow", 0.5, 0.3, antenna=2), corner("fast", 0.7, 0.1)]
    result = figures.figures([corners[index] for index in order], route_drc=1)
    assert result["setup_slack_ns"] == 0.5
    assert result["hold_slack_ns"] == 0.1
    assert result["route_violations"] == 3


def test_negative_slack_is_kept():
    result = figures.figures([corner("slow", -0.25, 0.2), corner("fast", 1.0, -0.01)], route_drc=0)
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.01


def test_missing_reports_fail(tmp_path, capsys):
    status, _, err = run(capsys, "--route", tmp_path / "none.json", SLOW, FAST)
    assert status == 1 and "none.json" in err
    status, _, err = run(capsys, "--route", ROUTE, SLOW, tmp_path / "fast.log")
    assert status == 1 and "fast.log" in err


@pytest.mark.parametrize("change, message", [
    (("flow_hold_slack_ns 0.1420\n", ""), "no hold_slack_ns"),
    (("flow_hold_slack_ns 0.1420", "flow_hold_slack_ns nan"), "hold_slack_ns is nan"),
    (("flow_setup_slack_ns 1.5696", "flow_setup_slack_ns 1.5x"), "not a number"),
    (("flow_cells 96", "flow_cells 9.5"), "not a count"),
    (("flow_corner fast\n", ""), "no corner name"),
    (("flow_untimed 0", "flow_untimed 2"), "untimed"),
    (("flow_corner fast", "flow_corner slow"), "corner named twice"),
    (("flow_cells 96\n", "flow_cells 96\nflow_cells 97\n"), "printed twice"),
])
def test_garbled_corner_log_fails(tmp_path, capsys, change, message):
    text = FAST.read_text()
    assert change[0] in text
    bad = tmp_path / "fast.log"
    bad.write_text(text.replace(*change))
    status, printed, err = run(capsys, "--route", ROUTE, SLOW, bad)
    assert status == 1 and message in err and not printed


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ('{"detailedroute__route__drc_errors": 0', "not JSON"),
    ('{"detailedroute__route__wirelength": 2003}', "no detailedroute__route__drc_errors"),
    ('{"detailedroute__route__drc_errors": -1}', "not a count"),
    ('{"detailedroute__route__drc_errors": "0"}', "not a count"),
    ('[0]', "no detailedroute__route__drc_errors"),
])
def test_garbled_route_metrics_fail(tmp_path, capsys, text, message):
    bad = tmp_path / "route.json"
    bad.write_text(text)
    status, printed, err = run(capsys, "--route", bad, SLOW, FAST)
    assert status == 1 and message in err and not printed
