import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("well_areas", ROOT / "layout" / "well_areas.py")
well_areas = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(well_areas)


def kit_isolbox(path, size=10.0, ring=1.05, deep=True, wells=1, pitch=30.0, sizes=None):
    """Wells drawn as the kit's isolbox PCell draws them: n-well ring, nBuLay 0.4 um inside its outer edge."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wells")
    nwell = layout.layer(31, 0)
    for index, side in enumerate(sizes or [size] * wells):
        outer = db.DBox(index * pitch, 0, index * pitch + side, side)
        ring_region = db.Region(outer.to_itype(layout.dbu)) - db.Region(
            outer.enlarged(-ring, -ring).to_itype(layout.dbu))
        top.shapes(nwell).insert(ring_region)
        if deep:
            top.shapes(layout.layer(32, 0)).insert(outer.enlarged(-0.4, -0.4))
    layout.write(str(path))
    return str(path)


def no_wells(path):
    """A cell with substrate devices only, as the body drive is drawn."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drive")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 5, 5))
    layout.write(str(path))
    return str(path)


def check(tmp_path, spice, **drawing):
    return well_areas.main([kit_isolbox(tmp_path / "wells.gds", **drawing), "--spice", str(CASES / spice)])


def test_known_areas_of_a_kit_drawing(tmp_path):
    (footprint, pwell, place), = well_areas.drawn_areas(kit_isolbox(tmp_path / "wells.gds"))
    assert footprint == pytest.approx(100e-12, rel=1e-9)
    assert pwell == pytest.approx(7.9 ** 2 * 1e-12, rel=1e-9)
    assert place.endswith("at (5.00, 5.00) um")


def test_kit_formulas_match_the_kit_drawing(tmp_path, capsys):
    assert check(tmp_path, "isolbox_kit_form.spice") == 0
    assert "well areas match" in capsys.readouterr().out


def test_overrides_on_a_continuation_line(tmp_path):
    assert well_areas.instance_areas((CASES / "isolbox_drawn_form.spice").read_text()) == [
        ("xwell", pytest.approx(100e-12), pytest.approx(62.6e-12))]
    assert check(tmp_path, "isolbox_drawn_form.spice") == 0


def test_half_length_fails(tmp_path, capsys):
    assert check(tmp_path, "isolbox_half_length.spice") == 1
    assert "footprint 50.00 um2 against 100.00 um2" in capsys.readouterr().err


def test_pwell_over_one_percent_off_fails(tmp_path, capsys):
    assert check(tmp_path, "isolbox_pwell_off.spice") == 1
    assert "p-well 61.50 um2 against 62.41 um2" in capsys.readouterr().err


def test_wider_ring_than_the_model_fails_without_overrides(tmp_path):
    assert check(tmp_path, "isolbox_kit_form.spice", ring=1.58) == 1


def test_count_mismatch_fails(tmp_path, capsys):
    spice = tmp_path / "none.spice"
    spice.write_text(".subckt wells a b c\nxdevice a b c iso_switch\n.ends wells\n")
    assert well_areas.main([kit_isolbox(tmp_path / "wells.gds"), "--spice", str(spice)]) == 1
    error = capsys.readouterr().err
    assert "1 drawn wells, 0 isolbox instances" in error
    assert "at (5.00, 5.00) um: no isolbox instance" in error


def test_no_deep_nwell_fails(tmp_path, capsys):
    assert check(tmp_path, "isolbox_kit_form.spice", deep=False) == 1
    assert "no deep n-well" in capsys.readouterr().err


def test_garbled_spice_fails(tmp_path, capsys):
    assert check(tmp_path, "isolbox_garbled.spice") == 1
    assert "unreadable number" in capsys.readouterr().err


@pytest.mark.parametrize("gds", [CASES / "well_layout_garbled.txt", CASES / "missing.gds"])
def test_garbled_or_missing_layout_fails(gds):
    assert well_areas.main([str(gds), "--spice", str(CASES / "isolbox_kit_form.spice")]) == 1


def test_missing_spice_fails(tmp_path):
    assert well_areas.main([kit_isolbox(tmp_path / "wells.gds"), "--spice", str(CASES / "missing.spice")]) == 1


def test_second_well_without_instance_fails(tmp_path, capsys):
    assert check(tmp_path, "isolbox_kit_form.spice", sizes=[10.0, 14.0]) == 1
    error = capsys.readouterr().err
    assert "2 drawn wells, 1 isolbox instances" in error
    assert "at (37.00, 7.00) um: no isolbox instance" in error
    assert "at (5.00, 5.00) um: no isolbox instance" not in error


@pytest.mark.parametrize("sizes", [[10.0, 14.0], [14.0, 10.0]])
def test_two_wells_two_instances_in_either_order(tmp_path, capsys, sizes):
    assert check(tmp_path, "isolbox_two_wells.spice", sizes=sizes) == 0
    assert "well areas match: 2 well(s)" in capsys.readouterr().out


def test_instance_without_well_fails(tmp_path, capsys):
    assert check(tmp_path, "isolbox_two_wells.spice") == 1
    error = capsys.readouterr().err
    assert "1 drawn wells, 2 isolbox instances" in error
    assert "xwell_wide: no drawn well" in error


def test_wells_over_several_files(tmp_path, capsys):
    cells = [kit_isolbox(tmp_path / "device.gds"), no_wells(tmp_path / "drive.gds")]
    assert well_areas.main([*cells, "--spice", str(CASES / "isolbox_kit_form.spice")]) == 0
    assert "well areas match: 1 well(s)" in capsys.readouterr().out


def test_cells_with_no_well_fail(tmp_path, capsys):
    assert well_areas.main([no_wells(tmp_path / "drive.gds"), "--spice", str(CASES / "isolbox_kit_form.spice")]) == 1
    assert "no deep n-well drawn" in capsys.readouterr().err


def test_five_wells_of_the_core_in_any_order(tmp_path, capsys):
    assert check(tmp_path, "isolbox_core_wells.spice", sizes=[12.0, 10.0, 14.0, 10.0, 12.0]) == 0
    assert "well areas match: 5 well(s)" in capsys.readouterr().out


def test_one_core_well_drawn_small_fails(tmp_path, capsys):
    assert check(tmp_path, "isolbox_core_wells.spice", sizes=[12.0, 10.0, 13.8, 10.0, 12.0]) == 1
    error = capsys.readouterr().err
    assert "xwell_ant_shunt: footprint 196.00 um2 against 190.44 um2 drawn" in error
    assert "xwell_tx_shunt" not in error


def test_the_core_level_has_one_isolbox_a_switch_device():
    wells = well_areas.instance_areas((ROOT / "spice" / "rf_core_wells.spice").read_text())
    assert sorted(name for name, _, _ in wells) == sorted(
        f"xwell_{device}" for device in ("tx_series", "rx_series", "tx_shunt", "rx_shunt", "ant_shunt"))
