"""Datasheet table from a run's values."""

import pytest

from mantx import datasheet
from mantx.raw import MeasureError

VALUES = """row,where,value,unit,netlist
delay_rise,tt,2.70,ns,schematic
delay_rise,ss,3.48,ns,schematic
delay_rise,ff,2.42,ns,schematic
delay_fall,tt,3.07,ns,schematic
delay_fall,ff,3.85,ns,schematic
delay_fall,ss,2.87,ns,schematic
gate_dead_flip,ss_cold sample 1,6.95,ns,schematic
gate_dead_flip,ss_cold sample 2,6.82,ns,schematic
"""


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_summary_picks_least_typical_and_largest_in_either_order(tmp_path):
    values = datasheet.read_values(write(tmp_path, VALUES))
    assert datasheet.summary(values["delay_rise"]) == (2.42, 2.70, 3.48)
    assert datasheet.summary(values["delay_fall"]) == (2.87, 3.07, 3.85)
    assert datasheet.summary(values["gate_dead_flip"]) == (6.82, None, 6.95)


def test_table_gives_each_row_and_says_which_are_missing(tmp_path):
    values = datasheet.read_values(write(tmp_path, VALUES))
    limits = {"delay_rise": (None, 12, "ns"), "gate_dead_flip": (5, None, "ns")}
    text = datasheet.table(values, limits, "build/run")
    rise = [line for line in text.splitlines() if "rising output" in line][0]
    assert "| 2.42 | 2.7 | 3.48 | at most 12 | ns |" in rise
    flip = [line for line in text.splitlines() if "40 mismatch" in line][0]
    assert "| 6.82 |  | 6.95 | at least 5 | ns |" in flip
    model = [line for line in text.splitlines() if "Model delay" in line][0]
    assert "not in run build/run" in model


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(MeasureError):
        datasheet.read_values(write(tmp_path, "row,value\ndelay_rise,2.7\n"))
    with pytest.raises(MeasureError):
        datasheet.read_values(write(tmp_path, "row,where,value\ndelay_rise,tt,fast\n"))
    with pytest.raises(MeasureError):
        datasheet.read_values(write(tmp_path, "row,where,value\n"))


def test_table_goes_between_the_markers_only():
    text = "intro\n%s\nold table\n%s\nafter\n" % (datasheet.TABLE_BEGIN, datasheet.TABLE_END)
    out = datasheet.replace_table(text, "| new |")
    assert out == "intro\n%s\n| new |\n%s\nafter\n" % (datasheet.TABLE_BEGIN, datasheet.TABLE_END)
    with pytest.raises(MeasureError):
        datasheet.replace_table("no markers here", "| new |")
