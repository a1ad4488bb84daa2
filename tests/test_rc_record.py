"""Table of the frontend runs with resistance extracted."""

import pathlib

import pytest

from dobtoa import rc_record

CASE = pathlib.Path(__file__).parent / "cases" / "rc_run"


def test_reads_figures_by_corner_and_temperature():
    values = rc_record.read_values(CASE)
    print(values)
    assert values[("rise_time", "slow_cold", 70)] == pytest.approx(0.9818)
    assert values[("jitter_10fc", "slow_cold", 70)] == pytest.approx(27.6414)
    assert ("rise_time", "slow_cold", 27) not in values


def test_table_places_each_run_side_by_side():
    before = {("rise_time", "slow_cold", 70): 1.0317}
    after = rc_record.read_values(CASE)
    text = rc_record.table([("before", before), ("after", after)])
    print(text)
    line = next(row for row in text.splitlines() if row.startswith("| slow_cold | 70 |"))
    assert "| 1.032 | 0.982 |" in line
    assert "no value" in next(row for row in text.splitlines() if row.startswith("| typical | 27 |"))


@pytest.mark.parametrize("text", [None, "row;where;value\n", "row,where,value\nrise_time,slow_cold temp=70.0,fast\n"])
def test_missing_or_garbled_run_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "spec").mkdir()
        (tmp_path / "spec" / "values.csv").write_text(text)
    print(f"reading {text!r}")
    with pytest.raises(SystemExit):
        rc_record.read_values(tmp_path)
