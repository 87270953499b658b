import re
from pathlib import Path

import pytest

from measure import bodies, feeds
from measure.tonefit import MeasureError
from model import bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
ENABLE_OF = dict(zip(bench.ENABLES, range(len(bench.ENABLES))))


def test_tap_ratio_of_equal_legs():
    assert feeds.tap_ratio(CASES / "body_tap.spice") == pytest.approx(0.5, abs=1e-12)


def test_tap_ratio_of_a_network_inside_a_longer_netlist():
    # 1 + 2 squares above level, 4 squares in two copies (2) below: 2 / 5 of vdd;
    # the body drive's resistor before the tap is not one of its legs
    assert feeds.tap_ratio(CASES / "body_tap_lower.spice") == pytest.approx(0.4, abs=1e-12)


@pytest.mark.parametrize("case, words", [("body_tap_mixed.spice", "mixes resistor models"),
                                         ("body_tap_open.spice", "not between vss and vdd"),
                                         ("bodies_known.txt", "not one .subckt body_tap"),
                                         ("absent.spice", "cannot read")])
def test_tap_that_gives_no_ratio_fails(case, words):
    with pytest.raises(MeasureError, match=re.escape(words)):
        feeds.tap_ratio(CASES / case)


def test_modes_agree_with_the_sequencer_patterns():
    # a switch device is on in a mode exactly where the model's enable pattern has it high
    for mode, pattern in bench.MODES.items():
        on = {device for device in feeds.DEVICES if pattern[ENABLE_OF[device]] == "1"}
        assert set(feeds.ON[mode]) == on, mode
    assert feeds.ON["reset"] == () and feeds.ON["unpowered"] == ()


def nodeset_values(lines):
    values = {}
    for line in lines:
        assert line.startswith(".nodeset ")
        for net, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
            assert net not in values
            values[net] = value
    return values


def test_nodesets_of_transmit():
    values = nodeset_values(feeds.nodesets("transmit", "xdut", 0.45))
    level = "{0.450000*vdd}"
    assert values["xdut.xcore.level"] == level
    assert values["xdut.body_tx_series"] == level and values["xdut.body_rx_shunt"] == level
    for device in ("rx_series", "tx_shunt", "ant_shunt"):
        assert values[f"xdut.body_{device}"] == "0"
    assert all(values[f"xdut.dnw_{device}"] == "{vdd}" for device in feeds.DEVICES)
    assert values["xdut.xcore.bias"] == "{vdd/2}"
    assert len(values) == 2 + 2 * len(feeds.DEVICES)


def test_nodesets_unpowered_are_all_zero():
    assert set(nodeset_values(feeds.nodesets("unpowered", "xdut_a", 0.5)).values()) == {"0"}


def test_unknown_mode_fails():
    with pytest.raises(MeasureError, match="no mode"):
        feeds.nodesets("standby", "xdut", 0.5)


def test_nodeset_files_of_every_mode_and_copy(tmp_path):
    ratio, written = feeds.write_nodesets(CASES / "body_tap.spice", tmp_path)
    assert ratio == pytest.approx(0.5)
    assert sorted(path.name for path in written) == sorted(
        f"{mode}{suffix}.spice" for mode in feeds.ON for suffix in ("", "_a", "_b"))
    text = (tmp_path / "receive_b.spice").read_text()
    assert ".nodeset v(xdut_b.body_rx_series)={0.500000*vdd}" in text
    assert "xdut.xcore" not in text and "xdut_a" not in text


def test_level_script_reads_the_tap_for_on_bodies(tmp_path):
    script = tmp_path / "levels.sp"
    feeds.write_level_script(script, [("receive", "")], "well_levels.txt")
    lines = script.read_text().splitlines()
    assert lines[:2] == ["*ng_script", ".control"] and lines[-1] == ".endc"
    text = "\n".join(lines)
    # on: fed from the tap node of the same run; off: from 0; deep n-well: from vdd
    assert "let feed_level = v(xdut.xcore.level)\nlet rx_series_body_feed = feed_level\n" in text
    assert "let tx_series_body_feed = 0\n" in text
    assert "let feed_level = v(vdd)\nlet ant_shunt_deep_nwell_feed = feed_level\n" in text
    assert text.count("print ") == 2 * len(feeds.DEVICES)
    assert "tap_body" not in text  # no ratio given


def test_level_script_holds_the_tap_to_its_divider(tmp_path):
    script = tmp_path / "levels.sp"
    feeds.write_level_script(script, [("transmit", "a")], "well_levels.txt", "op", "", 0.45)
    text = script.read_text()
    assert ("let feed_level = 0.450000*v(vdd_a)\nlet a_body_tap_feed = feed_level\n"
            "let well_level = v(xdut_a.xcore.level)\nlet a_body_tap = well_level\n") in text


def test_tap_dragged_off_its_divider_shows_apart_from_the_bodies(tmp_path, capsys):
    # A fault that pulls the tap and the on bodies down together leaves each
    # body on its feed; the tap beside its divider's level shows it.
    path = tmp_path / "well_levels.txt"
    path.write_text("body_tap = 0.630\nbody_tap_feed = 1.650\ntx_series_body = 0.625\n"
                    "tx_series_body_feed = 0.630\ntx_series_deep_nwell = 3.3\ntx_series_deep_nwell_feed = 3.3\n")
    found = bodies.offsets(path)
    assert found["body"] == (pytest.approx(5.0, abs=1e-6), "tx_series")
    assert found["tap"] == (pytest.approx(1020.0, abs=1e-6), "body")
    script = tmp_path / "offsets.sp"
    assert bodies.main([str(path), "--script", str(script)]) == 0
    assert "let tap_offset_mv = 1.020000e+03" in script.read_text()


def test_level_script_of_two_copies_at_a_transient_start(tmp_path):
    script = tmp_path / "levels.sp"
    feeds.write_level_script(script, [("reset", "a"), ("reset", "b")], "well_levels.txt", "first", "main")
    text = script.read_text()
    assert "let well_level = v(xdut_b.dnw_rx_shunt)\nlet main_b_rx_shunt_deep_nwell = well_level[0]" in text
    assert "v(vdd_a)" in text and "v(vdd_b)" in text


def test_levels_printed_as_the_script_prints_them_give_the_offsets(tmp_path):
    # what the script's print lines write for transmit, a body 4 mV under the tap
    # and a deep n-well 2 mV under vdd
    lines = []
    for device in feeds.DEVICES:
        on = device in feeds.ON["transmit"]
        feed = 1.6 if on else 0.0
        body = feed - 0.004 if device == "rx_shunt" else feed
        well = 3.298 if device == "ant_shunt" else 3.3
        lines += [f"{device}_body = {body:.6e}", f"{device}_body_feed = {feed:.6e}",
                  f"{device}_deep_nwell = {well:.6e}", f"{device}_deep_nwell_feed = 3.300000e+00"]
    path = tmp_path / "well_levels.txt"
    path.write_text("\n".join(lines) + "\n")
    found = bodies.offsets(path)
    assert found["body"] == (pytest.approx(4.0, abs=1e-6), "rx_shunt")
    assert found["deep_nwell"] == (pytest.approx(2.0, abs=1e-6), "ant_shunt")


def test_command_line_leaves_no_stale_levels(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "well_levels.txt").write_text("tx_series_body = 1.65\n")
    assert feeds.main(["levels", "isolate", "--point", "last", "--script", "levels.sp",
                       "--saves", "saves.sp"]) == 0
    assert not (tmp_path / "well_levels.txt").exists()
    assert "[length(well_level)-1]" in (tmp_path / "levels.sp").read_text()
    saves = (tmp_path / "saves.sp").read_text()
    assert "save v(xdut.body_ant_shunt)" in saves and "save v(xdut.xcore.level)" in saves


@pytest.mark.parametrize("words", [["levels", "transmit:c", "--script", "x.sp"],
                                   ["levels", "standby", "--script", "x.sp"],
                                   ["levels", "unpowered", "--script", "x.sp"]])
def test_command_line_refuses_what_it_cannot_read(tmp_path, monkeypatch, capsys, words):
    monkeypatch.chdir(tmp_path)
    assert feeds.main(words) == 1
    assert capsys.readouterr().out.startswith("Error: feeds:")
    assert not (tmp_path / "x.sp").exists()


def test_every_bench_that_includes_the_switch_has_its_ground_returns_and_nodesets():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        if ".include spice/tr_switch.spice" not in text:
            continue
        assert re.search(r"^xdut", text, re.M), deck.name
        for instance in re.finditer(r"^(xdut\w*) ((?:[^\n]|\n\+)*)", text, re.M):
            pins = instance.group(2).replace("\n+", " ").split()
            suffix = instance.group(1).removeprefix("xdut")
            assert pins[-5:] == [f"vdd{suffix}", f"vdd_logic{suffix}", f"vss{suffix}", f"vss_rf{suffix}",
                                 "tr_switch"], deck.name
            # vss_rf joins the chip ground through the same return as vss
            vss = re.findall(rf"^\w+ vss{suffix} 0 (.+)$", text, re.M)
            vss_rf = re.findall(rf"^\w+ vss_rf{suffix} 0 (.+)$", text, re.M)
            assert vss and sorted(vss) == sorted(vss_rf), deck.name
            assert re.search(rf"^\.include build/feeds/[a-z]+{suffix}\.spice$", text, re.M), deck.name
