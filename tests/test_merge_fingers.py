import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def merged_devices(tmp_path, text):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(text)
    assert merge_fingers.main([str(source), str(target)]) == 0
    return [line for line in target.read_text().splitlines() if "sg13_" in line]


def test_fingers_of_one_device_become_copies(tmp_path):
    devices = merged_devices(tmp_path, (CASES / "extracted_fingers.spice").read_text())
    assert devices == [
        "X0 a g b vss sg13_hv_nmos w=1u l=0.45u ng=1 m=3 ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0",
        "X2 a h b vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0",
        "X4 a h b vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0",
    ]


def test_row_end_fingers_kept_apart_with_their_side(tmp_path):
    text = ("X0 a g b 0 sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u\n"
            "X1 b g a 0 sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u\n"
            "X2 b g a 0 sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u\n"
            "X3 b g a 0 sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u\n")
    assert merged_devices(tmp_path, text) == [
        "X0 a g b 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=2 ad=0.34p pd=2.68u as=0.19p ps=1.38u",
        "X1 a g b 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u",
        "X3 a g b 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ad=0.19p pd=1.38u as=0.34p ps=2.68u",
    ]


def test_other_lines_kept_in_place(tmp_path):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text((CASES / "extracted_fingers.spice").read_text())
    merge_fingers.main([str(source), str(target)])
    lines = target.read_text().splitlines()
    assert "X5 a b vss rppd l=10u w=1u" in lines
    assert "Cw0 a b 1.5e-17" in lines
    assert lines[-1] == ".ends"


def test_width_units(tmp_path):
    text = ("X0 a g b 0 sg13_lv_nmos w=500n l=0.13u ad=0.1p pd=1u as=0.1p ps=1u\n"
            "X1 a g b 0 sg13_lv_nmos w=0.5u l=130n ad=100f pd=1u as=0.1p ps=1000n\n")
    assert merged_devices(tmp_path, text) == [
        "X0 a g b 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.1p pd=1u as=0.1p ps=1u"]


@pytest.mark.parametrize("text", [
    "X0 a g b 0 sg13_hv_nmos l=0.45u ad=0.19p pd=1.38u as=0.19p ps=1.38u\n",
    "X0 a g b 0 sg13_hv_nmos w=1u l=0.45u\n",
    "X0 a g b 0 sg13_hv_nmos w=4u l=0.45u ng=4 ad=0.19p pd=1.38u as=0.19p ps=1.38u\n",
    "X0 a g b 0 sg13_hv_nmos w=1u l=0.45u m=4 ad=0.19p pd=1.38u as=0.19p ps=1.38u\n",
    "X0 a g b 0 sg13_hv_nmos w=1q l=0.45u ad=0.19p pd=1.38u as=0.19p ps=1.38u\n",
    "* nothing extracted\n",
])
def test_garbled_input_fails(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_missing_input_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
