"""Crossings page tests."""

import pytest

from henlay import crossings

ROWS = [dict(name="a_ratio", min=-0.5, max=0.5, unit="%"), dict(name="a_rout", min=50.0, unit="kOhm")]


def test_values_just_past_a_limit_are_marked_and_inside_are_not():
    names = [item["name"] for item in crossings.CROSSINGS + crossings.INFORMATION]
    values = {("a_ratio", name): 0.5 for name in names}
    values[("a_ratio", "ss_wcs_114")] = 0.5001
    values.update({("a_rout", name): 50.0 for name in names})
    values[("a_rout", "ff_wcs_126")] = 49.99
    text = crossings.page(ROWS, values, "SIGNOFF FAIL crossings", "c.toml")
    ratio = next(line for line in text.splitlines() if line.startswith("| a_ratio"))
    rout = next(line for line in text.splitlines() if line.startswith("| a_rout"))
    assert ratio.count("**miss**") == 1 and "0.5001 **miss**" in ratio
    assert rout.count("**miss**") == 1 and "49.99 **miss**" in rout
    assert "SIGNOFF FAIL crossings" in text


def test_a_value_not_measured_is_written_missing():
    text = crossings.page(ROWS[:1], {}, "x", "c.toml")
    assert text.count("missing") == len(crossings.CROSSINGS + crossings.INFORMATION)


def test_values_are_read_and_garbled_or_missing_files_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\na_ratio,tt,0.1,%,layout\n")
    assert crossings.read_values(path) == {("a_ratio", "tt"): 0.1}
    path.write_text("row,where,value,unit,netlist\na_ratio,tt,lots,%,layout\n")
    with pytest.raises(ValueError, match="unreadable"):
        crossings.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no values"):
        crossings.read_values(path)
    with pytest.raises(ValueError, match="cannot read"):
        crossings.read_values(tmp_path / "none.csv")


def test_the_corners_cross_as_the_table_allows():
    by_name = {item["name"]: item for item in crossings.CROSSINGS}
    assert by_name["ss_wcs_114"]["res"] == "wcs" and by_name["ff_bcs_114"]["hbt"] == "bcs"
    assert {item["vdd"] for item in crossings.CROSSINGS} == {1.14, 1.2, 1.26}
    assert {item["temp"] for item in crossings.CROSSINGS} == {27}


def test_misses_count_the_table_crossings_only_and_a_missing_value():
    names = [item["name"] for item in crossings.CROSSINGS + crossings.INFORMATION]
    values = {("a_ratio", name): 0.1 for name in names}
    values[("a_ratio", "tt_hot")] = 9.0
    assert crossings.misses(ROWS[:1], values) == []
    values[("a_ratio", "ff_wcs_126")] = -0.51
    del values[("a_ratio", "tt")]
    assert crossings.misses(ROWS[:1], values) == [
        "a_ratio at tt: not measured", "a_ratio at ff_wcs_126: -0.51"]
