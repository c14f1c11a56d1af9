import pytest

from gumwood import datasheet

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_every_row_at_every_corner(tmp_path):
    path = write(tmp_path, HEADER + "count_5u,tt,0.0,pulses,schematic\ncount_5u,ss_hot,2.0,pulses,schematic\n"
                 "power,tt,1.4243,mW,schematic\n")
    text = datasheet.table(datasheet.read_values(path), ["tt", "ss_hot"], "Rows")
    assert "   * - ``count_5u``\n     - pulses\n     - 0\n     - 2\n" in text
    assert "   * - ``power``\n     - mW\n     - 1.424\n     - no value\n" in text


@pytest.mark.parametrize("order", [(1.65, -1.36), (-1.36, 1.65)])
def test_a_statistic_pair_reads_least_first_in_either_order(tmp_path, order):
    lines = "".join(f"threshold,\"ff_cold, 3sigma of 40 samples\",{value},uA,schematic\n" for value in order)
    values = datasheet.read_values(write(tmp_path, HEADER + lines))
    assert datasheet.cell(values, "threshold", "ff_cold") == "-1.36 / 1.65"


def test_a_corner_name_is_not_taken_for_a_longer_one(tmp_path):
    values = datasheet.read_values(write(tmp_path, HEADER + "delay,tt2,5,ps,schematic\n"))
    assert datasheet.cell(values, "delay", "tt") == "no value"


@pytest.mark.parametrize("text", ["", "row,where,value\n", HEADER + "delay,tt,fast,ps,schematic\n",
                                  HEADER + "delay,tt,nan,ps,schematic\n", HEADER + "delay,tt,5\n", HEADER])
def test_a_garbled_file_fails(tmp_path, text, capsys):
    assert datasheet.main([str(write(tmp_path, text))]) == 2
    assert capsys.readouterr().out == ""


def test_a_missing_file_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "values.csv")]) == 2
    assert "is missing" in capsys.readouterr().err


def test_a_configuration_lists_rows_with_no_value_too(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "count_5u"\nunit = "pulses"\n'
                                          '[[spec]]\nname = "threshold"\nunit = "uA"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "own"\nunit = "%"\n')
    rows = datasheet.rows_of(tmp_path / "config.toml")
    assert rows == [("count_5u", "pulses"), ("threshold", "uA"), ("own", "%")]
    values = datasheet.read_values(write(tmp_path, HEADER + "count_5u,tt,0.0,pulses,schematic\n"))
    assert "   * - ``threshold``\n     - uA\n     - no value\n" in datasheet.table(values, ["tt"], "Rows", rows)


def test_a_missing_configuration_fails(tmp_path, capsys):
    path = write(tmp_path, HEADER + "count_5u,tt,0.0,pulses,schematic\n")
    assert datasheet.main([str(path), "--config", str(tmp_path / "none.toml")]) == 2
