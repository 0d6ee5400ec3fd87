import pytest

from arnstage import datasheet

GAIN_ROW = {"name": "ota_gain", "about": "OTA gain", "figure": "ota_dc.gain_db", "min": 80, "unit": "dB"}
ERROR_ROW = {"name": "settling", "about": "Settling error", "figure": "settle.error_mv", "max": 0.8, "unit": "mV"}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_in_both_orders(tmp_path, order):
    lines = ["ota_gain,tt,96.7,dB,schematic", "ota_gain,ff_hot,88.6,dB,schematic", "ota_gain,ss_hot,92.3,dB,schematic"]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", lines[::order]))
    [line] = datasheet.summarise([GAIN_ROW], values)
    assert line[1:7] == ["≥ 80 dB", "88.6", "96.7", "96.7", "extracted OTA", "met"]


def test_a_lower_limit_takes_the_least_as_worst(tmp_path):
    lines = ["ota_gain,tt,96.7,dB,schematic", "ota_gain,ff_hot,75.7,dB,schematic"]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", lines))
    assert datasheet.summarise([GAIN_ROW], values)[0][-1] == "missed"


def test_typical_is_the_worst_tt_entry(tmp_path):
    lines = ["settling,tt temp=-40,0.2,mV,schematic", "settling,tt temp=85,0.9,mV,schematic",
             "settling,ss_hot,0.3,mV,schematic"]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", lines))
    [line] = datasheet.summarise([ERROR_ROW], values)
    assert line[2:5] == ["0.2", "0.9", "0.9"]
    assert line[-1] == "missed"


def test_a_row_without_values_reads_not_run(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", ["ota_gain,tt,96.7,dB,schematic"]))
    assert datasheet.summarise([ERROR_ROW], values)[0][-1] == "not run"


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "values.csv", ["ota_gain,tt,nine,dB,schematic"]))
    (tmp_path / "other.csv").write_text("name,value\nota_gain,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "other.csv")


def test_unknown_bench_fails():
    row = dict(ERROR_ROW, figure="nobench.error_mv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summarise([row], {})


def test_readme_without_its_block_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no block here\n", "table")


def test_per_corner_takes_the_worst_of_each_corner(tmp_path):
    lines = ["settling,tt temp=-40,0.2,mV,schematic", "settling,tt temp=85,0.5,mV,schematic",
             "settling,ff_hot,0.4,mV,schematic", "settling,\"tt, sigma of 30 samples\",0.3,mV,schematic"]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", lines))
    [line] = datasheet.per_corner([ERROR_ROW], values)
    assert line[2:7] == ["0.5", "", "", "", "0.4"]
    assert line[-1] == "met"
