import pytest

from mikrobandamp import datasheet
from mikrobandamp.ngspice_data import DataError

ROWS = {"gain_h": {"name": "gain_h", "min": 10, "unit": "dB"},
        "nf_h_stretch": {"name": "nf_h_stretch", "max": 7, "unit": "dB", "stretch": True}}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_corner_table_shows_each_corner_and_judges_the_worst(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        "gain_h,tt,15.3,dB,schematic", "gain_h,slow_hot,9.5,dB,schematic",
        "gain_h,slow_cold,14.2,dB,schematic", "gain_h,fast_cold,18.1,dB,schematic"]))
    line = datasheet.corner_table(ROWS, values)[2]
    assert line == "| lowest gain, band H | at least 10 dB | 15.30 | 9.50 | 14.20 | 18.10 | missed |"


@pytest.mark.parametrize("order", [("6.5", "7.5"), ("7.5", "6.5")])
def test_stretch_row_names_its_worst_corner_in_either_order(tmp_path, order):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        f"nf_h_stretch,tt,{order[0]},dB,schematic", f"nf_h_stretch,slow_hot,{order[1]},dB,schematic"]))
    line = datasheet.spread_table(ROWS, values)[2]
    worst = "tt" if order[0] == "7.5" else "slow_hot"
    assert line == f"| noise figure, band H (stretch) | at most 7 dB | 7.50 dB ({worst}) | missed (stretch) |"


def test_row_without_figures_fails():
    with pytest.raises(DataError):
        datasheet.corner_table(ROWS, {})


@pytest.mark.parametrize("text", ["row,where\ngain_h,tt\n", "row,where,value\ngain_h,tt,twelve\n",
                                  "row,where,value\ngain_h,tt,nan\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DataError):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_fill_needs_one_pair_of_markers():
    begin, end = (datasheet.MARKER.format(edge, "corner tables") for edge in ("BEGIN", "END"))
    with pytest.raises(DataError):
        datasheet.fill("no markers here", "corner tables", ["| a |"])
    with pytest.raises(DataError):
        datasheet.fill(f"{begin}\n{end}\n{begin}\n{end}\n", "corner tables", ["| a |"])
    document = f"intro\n{begin}\nold\n{end}\nrest\n"
    assert datasheet.fill(document, "corner tables", ["new"]) == f"intro\n{begin}\nnew\n{end}\nrest\n"


def test_tank_table_is_taken_from_the_values_section(tmp_path):
    note = tmp_path / "tank.md"
    note.write_text("# Tank\n\n| not | this |\n\n## Values\n\nText.\n\n| a | b |\n| --- | --- |\n| 1 | 2 |\n")
    assert datasheet.tank_table(note) == ["| a | b |", "| --- | --- |", "| 1 | 2 |"]
    note.write_text("# Tank\n\n| a | b |\n")
    with pytest.raises(DataError):
        datasheet.tank_table(note)
