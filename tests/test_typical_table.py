import shutil
from pathlib import Path

import pytest

from scripts.typical_table import TableError, bench_rows, join, main, netlist_levels, spec_names

CASES = Path(__file__).parent / "cases" / "typical"


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES, tmp_path / "typical")
    return tmp_path / "typical"


def test_extracted_core_named_in_every_status(runs):
    _, rows, levels = bench_rows(runs / "transmit")
    assert levels == (["rf_core"], ["level_shifter"])
    assert [cells[-1] for _, cells in rows] == [
        "MISSED, rf_core extracted",
        "met, rf_core extracted",
        "MISSED, rf_core extracted (stretch)",
    ]
    assert all("schematic" not in cells[-1] for _, cells in rows)


def test_schematic_only_run_says_schematic(runs):
    _, rows, _ = bench_rows(runs / "powerup")
    assert rows[0][1][-1] == "NOT MEASURED, schematic"


def test_join_counts_and_values_in_both_orders(runs):
    for order in (["transmit", "powerup"], ["powerup", "transmit"]):
        lines, values, counts, levels, missing = join(runs, order)
        assert counts == {"met": 1, "missed": 2, "not measured": 1}
        assert len(lines) == 2 + 4
        assert values[0] == "row,where,value,unit,netlist"
        assert "il_transmit,tt l_return=1p,4.7070362804,dB,rf_core extracted" in values
        assert "startup,tt,,,schematic" in values
        assert levels == {(("rf_core",), ("level_shifter",)), ((), ("level_shifter",))}
        assert missing == ["Gate drives at their reset state after power-up with reset held"]


def test_main_fails_on_a_row_with_no_value(runs, capsys):
    assert main([str(runs), "transmit", "powerup"]) == 1
    assert main([str(runs), "transmit"]) == 0
    written = (runs / "table.md").read_text()
    assert "MISSED, rf_core extracted" in written
    assert "on the schematic" not in written
    assert "1 rows met, 2 missed" in capsys.readouterr().out


def test_netlist_naming_no_level_fails(runs):
    with pytest.raises(TableError, match="neither an extraction nor a schematic"):
        netlist_levels(runs / "unnamed")


def test_unknown_status_fails(runs):
    with pytest.raises(TableError, match="unknown status"):
        bench_rows(runs / "garbled")


def test_missing_bench_fails(runs, capsys):
    assert main([str(runs), "transmit", "absent"]) == 1
    assert "absent: no" in capsys.readouterr().err


def test_short_row_fails(runs):
    table = runs / "transmit" / "spec" / "table.md"
    table.write_text(table.read_text() + "| Isolation | at least 25 | 30.2 |\n")
    with pytest.raises(TableError, match="row with 3 cells"):
        bench_rows(runs / "transmit")


CONFIG = Path(__file__).parent / "cases" / "typical_config" / "tr_switch.toml"


def test_spec_names_follow_the_include(monkeypatch):
    monkeypatch.chdir(Path(__file__).parent.parent)
    names = spec_names(CONFIG)
    assert names["Gate drives at their reset state after power-up with reset held"] == "startup"
    assert names["Insertion loss ANT-TX in transmit, worst from 9 to 11 GHz"] == "il_transmit"


def test_row_with_no_value_that_is_pending_does_not_fail(runs, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(Path(__file__).parent.parent)
    pending = tmp_path / "pending"
    pending.write_text("tr_switch:spec:il_transmit   missed\ntr_switch:spec:startup   no value yet, cause noted\n\n")
    arguments = [str(runs), "transmit", "powerup", "--pending", str(pending), "--config", str(CONFIG)]
    assert main(arguments) == 0
    assert "no value, and pending: startup" in capsys.readouterr().out
    # the same row under another configuration's key is not pending here
    pending.write_text("rf_core:spec:startup   no value\n")
    assert main(arguments) == 1
    assert "no value, and not pending: startup" in capsys.readouterr().out


def test_row_with_no_value_that_no_spec_names_fails(runs, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(Path(__file__).parent.parent)
    config = tmp_path / "tr_switch.toml"
    config.write_text('[[spec]]\nname = "other"\nfigure = "x.y"\nmax = 1\nabout = "Another row"\n')
    pending = tmp_path / "pending"
    pending.write_text("tr_switch:spec:startup   no value yet\n")
    assert main([str(runs), "powerup", "--pending", str(pending), "--config", str(config)]) == 1
    assert "no [[spec]] row reads" in capsys.readouterr().err


def test_missing_pending_list_fails(runs, tmp_path, capsys):
    assert main([str(runs), "transmit", "--pending", str(tmp_path / "absent")]) == 1
    assert "absent" in capsys.readouterr().err
