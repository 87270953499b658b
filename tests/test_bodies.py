import tomllib
from pathlib import Path

import pytest

from measure import bodies

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def row_limit(figure):
    """The max of the project row that holds figure in the isolated device's configuration."""
    config = tomllib.loads((ROOT / "signoff" / "iso_switch.toml").read_text())
    (limit,) = [spec["max"] for spec in config["spec"] if spec.get("figure") == figure]
    return limit


def test_known_offsets():
    found = bodies.offsets(CASES / "bodies_known.txt")
    # 1.25 mV above and 3 mV below: the worse is the one below, on the off device
    assert found["body"] == (pytest.approx(3.0, abs=1e-6), "xiso_off_d")
    assert found["deep_nwell"] == (pytest.approx(0.4, abs=1e-6), "xiso_on")


@pytest.mark.parametrize("entries", [[("a", 1.6512, 1.65), ("b", 1.6470, 1.65)],
                                     [("b", 1.6470, 1.65), ("a", 1.6512, 1.65)]])
def test_worst_offset_in_either_order(entries):
    assert bodies.worst_offset_mv(entries) == (pytest.approx(3.0, abs=1e-6), "b")


def test_false_operating_point_fails_its_rows(tmp_path):
    found = bodies.offsets(CASES / "bodies_false_point.txt")
    assert found["body"] == (pytest.approx(4450.0, abs=1e-6), "xiso_off_d")
    assert found["deep_nwell"] == (pytest.approx(4000.0, abs=1e-6), "xiso_off_d")
    assert found["body"][0] > row_limit("iso_switch_twoport.body_offset_mv")
    assert found["deep_nwell"][0] > row_limit("iso_switch_twoport.deep_nwell_offset_mv")


def test_script_sets_the_offsets(tmp_path, capsys):
    script = tmp_path / "offsets.sp"
    assert bodies.main([str(CASES / "bodies_known.txt"), "--script", str(script)]) == 0
    lines = script.read_text().splitlines()
    assert lines[:2] == ["*ng_script", ".control"] and lines[-1] == ".endc"
    values = dict(line.removeprefix("let ").split(" = ") for line in lines[2:-1])
    assert {name: float(value) for name, value in values.items()} == {
        "body_offset_mv": pytest.approx(3.0, abs=1e-6), "deep_nwell_offset_mv": pytest.approx(0.4, abs=1e-6)}
    # nothing on stdout may read as a figure
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("case, words", [("bodies_unpaired.txt", "xiso_off_d: a body level with no feed"),
                                         ("bodies_garbled.txt", "'3.3000oo' is not a number"),
                                         ("bodies_not_levels.txt", "not a body or deep n-well level"),
                                         ("bodies_not_finite.txt", "not finite"),
                                         ("absent.txt", "cannot read")])
def test_bad_input_fails_and_leaves_no_script(tmp_path, capsys, case, words):
    script = tmp_path / "offsets.sp"
    script.write_text("*ng_script\n.control\nlet body_offset_mv = 0\n.endc\n")
    assert bodies.main([str(CASES / case), "--script", str(script)]) == 1
    assert not script.exists()
    printed = capsys.readouterr().out
    assert printed.startswith("Error: bodies:") and words in printed


def test_feed_without_its_level_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("xa_body = 1.65\nxa_body_feed = 1.65\nxa_deep_nwell_feed = 3.3\n")
    with pytest.raises(bodies.MeasureError, match="deep_nwell feed level with no deep_nwell level"):
        bodies.offsets(path)


def test_kind_missing_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("xa_body = 1.65\nxa_body_feed = 1.65\n")
    with pytest.raises(bodies.MeasureError, match="no deep_nwell levels"):
        bodies.offsets(path)


def test_level_given_twice_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("xa_body = 1.65\nxa_body = 1.60\nxa_body_feed = 1.65\n")
    with pytest.raises(bodies.MeasureError, match="given twice"):
        bodies.read_levels(path)


def test_empty_list_fails():
    with pytest.raises(bodies.MeasureError):
        bodies.worst_offset_mv([])
