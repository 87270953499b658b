import os
from pathlib import Path

import pytest

from scripts import netlist_supplies
from scripts.netlist_supplies import NetlistError, read_cell_pins, read_kit_ports, rewrite

CASES = Path(__file__).parent / "cases"
KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
             / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")


def load(kit=CASES / "kit_cells.spice"):
    return (read_cell_pins((CASES / "yosys_cells.v").read_text()),
            read_kit_ports(Path(kit).read_text()))


def small_netlist():
    return (CASES / "yosys_small.spice").read_text()


def test_rewrite_matches_hand_netlist():
    cells, kit = load()
    text, used = rewrite(small_netlist(), cells, kit)
    assert text == (CASES / "yosys_small_expected.spice").read_text()
    assert used == {"sg13g2_tiehi": 1, "sg13g2_inv_1": 1, "sg13g2_nand2b_1": 1, "sg13g2_dfrbpq_1": 3}


def test_rewrite_against_the_kit_itself():
    assert KIT_SPICE.is_file(), f"kit cell SPICE not found at {KIT_SPICE}"
    cells, kit = load(KIT_SPICE)
    text, _ = rewrite(small_netlist(), cells, kit)
    assert text == (CASES / "yosys_small_expected.spice").read_text()


def test_supply_names_are_taken_from_the_caller():
    cells, kit = load()
    text, _ = rewrite(small_netlist(), cells, kit, power="vdd_core", ground="gnd_core")
    assert ".subckt small clk rst_n mode_1 mode_0 out busy vdd_core gnd_core" in text
    assert "X1 n2 mode_1 vdd_core gnd_core sg13g2_inv_1" in text


@pytest.mark.parametrize("change, message", [
    (("X1 mode.1 2 sg13g2_inv_1", "X1 mode.1 2 sg13g2_inv_9"), "not in the kit"),
    (("X1 mode.1 2 sg13g2_inv_1", "X1 mode.1 sg13g2_inv_1"), "pins"),
    (("X1 mode.1 2 sg13g2_inv_1", "V1 mode.1 2 DC 0"), "cannot parse"),
    (("X1 mode.1 2 sg13g2_inv_1", "X1 mode[1] 2 sg13g2_inv_1"), "cannot parse net"),
    (("X0 1 sg13g2_tiehi", "X0 Vss sg13g2_tiehi"), "clashes"),
    (("X0 1 sg13g2_tiehi", "X0 Vdd sg13g2_tiehi"), "clashes"),
    (("X0 1 sg13g2_tiehi", "X0 1 sg13g2_buf_2"), "not in the kit"),
    ((".ENDS small", ""), "no .ends"),
    (("X4 clk 1 busy rst_n", "X3 clk 1 busy rst_n"), "appears twice"),
    (("X2 mode.0 3 2", "X1 mode.0 3 2"), "appears twice"),
    (("X5 clk mode.1 state.0", "X5 clk mode.1 busy"), "clashes"),
])
def test_broken_netlists_fail(change, message):
    cells, kit = load()
    old, new = change
    assert old in small_netlist()
    with pytest.raises(NetlistError, match=message):
        rewrite(small_netlist().replace(old, new), cells, kit)


def test_cell_whose_pins_differ_from_the_kit_fails():
    cells, kit = load()
    cells["sg13g2_inv_1"] = ["A", "Z"]
    with pytest.raises(NetlistError, match="do not match"):
        rewrite(small_netlist(), cells, kit)


def test_register_instances_are_unique_by_name():
    cells, kit = load()
    text, _ = rewrite(small_netlist(), cells, kit)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert len(names) == len(set(name.lower() for name in names))
    assert {"Xout_reg", "Xbusy_reg", "Xstate_0_reg"} <= set(names)


def test_command_line_writes_the_netlist(tmp_path):
    output = tmp_path / "small.spice"
    status = netlist_supplies.main([str(CASES / "yosys_small.spice"), str(output),
                                    "--cells", str(CASES / "yosys_cells.v"),
                                    "--kit", str(CASES / "kit_cells.spice")])
    assert status == 0
    assert output.read_text() == (CASES / "yosys_small_expected.spice").read_text()


@pytest.mark.parametrize("argument", ["netlist", "cells", "kit"])
def test_command_line_fails_on_a_missing_file(argument, tmp_path, capsys):
    files = {"netlist": CASES / "yosys_small.spice", "cells": CASES / "yosys_cells.v",
             "kit": CASES / "kit_cells.spice"}
    files[argument] = tmp_path / "missing"
    output = tmp_path / "out.spice"
    status = netlist_supplies.main([str(files["netlist"]), str(output),
                                    "--cells", str(files["cells"]), "--kit", str(files["kit"])])
    assert status != 0
    assert "cannot read" in capsys.readouterr().err
    assert not output.exists()


def test_command_line_fails_on_a_garbled_netlist(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(small_netlist().replace("X3 clk 3 out rst_n sg13g2_dfrbpq_1", "X3 clk 3 out"))
    status = netlist_supplies.main([str(garbled), str(tmp_path / "out.spice"),
                                    "--cells", str(CASES / "yosys_cells.v"),
                                    "--kit", str(CASES / "kit_cells.spice")])
    assert status != 0
    assert "netlist_supplies:" in capsys.readouterr().err
