import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("node_wiring", ROOT / "layout" / "node_wiring.py")
node_wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(node_wiring)


def test_known_split_of_a_small_netlist():
    table = node_wiring.split(node_wiring.capacitors((CASES / "node_wiring_small.spice").read_text()))
    fF = {node: {key: value * 1e15 for key, value in row.items()} for node, row in table.items()}
    assert fF["tx_node"] == pytest.approx({"vss": 2.0, "vss_rf": 0.5, "bodies": 1.0, "deep n-wells": 0.25,
                                           "gates": 1.5, "ant_node": 3.0, "rx_node": 0.0, "other": 0.0,
                                           "total": 8.25})
    assert fF["ant_node"]["tx_node"] == pytest.approx(3.0)
    assert fF["ant_node"]["rx_node"] == pytest.approx(4.0)
    assert fF["ant_node"]["other"] == pytest.approx(6.0)  # the return, on a continuation line
    assert fF["ant_node"]["total"] == pytest.approx(13.0)
    assert fF["rx_node"]["gates"] == pytest.approx(1.0)
    assert fF["rx_node"]["total"] == pytest.approx(5.0)


def test_table_printed(capsys):
    assert node_wiring.main([str(CASES / "node_wiring_small.spice")]) == 0
    out = capsys.readouterr().out
    assert "| tx_node | 2.0 | 0.5 | 1.0 | 0.2 | 1.5 | - | 3.0 | 0.0 | 0.0 | 8.2 |" in out


@pytest.mark.parametrize("value, farads", [("2.5f", 2.5e-15), ("1e-15", 1e-15), ("c=.5p", 0.5e-12)])
def test_values(value, farads):
    caps = node_wiring.capacitors(f"C0 tx_node vss {value}\n")
    assert caps == [("tx_node", "vss", pytest.approx(farads))]


def test_garbled_netlist_fails(capsys):
    assert node_wiring.main([str(CASES / "node_wiring_garbled.spice")]) == 1
    assert "unreadable number 'two'" in capsys.readouterr().err


def test_netlist_without_an_rf_node_fails(tmp_path, capsys):
    netlist = tmp_path / "no_rx.spice"
    netlist.write_text("C0 tx_node vss 1f\nC1 ant_node vss 1f\n")
    assert node_wiring.main([str(netlist)]) == 1
    assert "no capacitance on rx_node" in capsys.readouterr().err


@pytest.mark.parametrize("netlist", [CASES / "missing.spice", CASES / "well_layout_garbled.txt"])
def test_missing_or_foreign_file_fails(netlist):
    assert node_wiring.main([str(netlist)]) == 1
