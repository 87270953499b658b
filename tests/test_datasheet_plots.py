import pytest

from measure.tonefit import MeasureError
from scripts.datasheet_plots import loopback_values, main, receive_after_transmit

CASES = "tests/cases"


def test_loopback_values_keep_corner_return_and_load():
    found = loopback_values(f"{CASES}/datasheet_values.csv")
    assert found == {("tt", "1p", "50"): -23.5, ("tt", "1p", "1e6"): -21.6, ("slow_hot", "50p", "50"): -19.7}


def test_loopback_values_without_rows_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nil_transmit,tt l_return=1p,3.75,dB,schematic\n")
    with pytest.raises(MeasureError):
        loopback_values(path)


def test_loopback_values_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nloopback_gain,tt l_return=1p r_ant=50,n/a,dB,schematic\n")
    with pytest.raises(ValueError):
        loopback_values(path)


def test_switching_without_waveforms_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        receive_after_transmit(tmp_path / "sequence_main.txt")


def test_missing_run_fails(tmp_path):
    assert main([str(tmp_path / "no_run"), "test", "--out", str(tmp_path)]) == 1
