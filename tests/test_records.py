import pytest

from measure import records

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(f"{row},{where},{value},dB,schematic\n" for row, where, value in lines))
    return path


def test_pivot_puts_each_value_under_its_corner(tmp_path):
    path = write_values(tmp_path, [("loss", "tt l_return=1p", 2.5), ("loss", "slow_hot l_return=1p", 2.75),
                                   ("loss", "tt l_return=50p", 2.6), ("count", "slow_hot", 7)])
    table = records.pivot(records.read_values(path)).splitlines()
    assert table[0] == "| Row | tt | slow_hot |"
    assert table[2:] == ["| loss l_return=1p | 2.5 | 2.75 |", "| loss l_return=50p | 2.6 |  |",
                         "| count |  | 7 |"]


def test_garbled_value_fails(tmp_path, capsys):
    path = write_values(tmp_path, [("loss", "tt", "2.5x")])
    assert records.main([str(path)]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nloss,2.5\n")
    with pytest.raises(records.RecordError):
        records.read_values(path)


def test_missing_file_fails(tmp_path):
    assert records.main([str(tmp_path / "absent.csv")]) == 1
