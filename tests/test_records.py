# Sign-off record reader tests

import pytest

from benches import records

CASES = records.ROOT / "tests" / "cases"


def test_values_read_in_order():
    values = records.read_values(CASES / "trim_spread" / "values.csv")
    assert len(values) == 18
    assert values[0] == records.Value("trim_found", "tt temp=27.0", 0.0, "", "schematic")
    assert values[-1].value == pytest.approx(1.976)
    assert values[-1].unit == "dBm"
    printed = "Not a sign-off. Schematic of lna_ctrl, lna_core; runs in build/x/spec\n"
    assert records.netlist_words(values, printed, ["lna_core", "lna_ctrl"]).startswith("schematic")


@pytest.mark.parametrize("text, complaint", [
    ("", "header"),
    ("row,where,value,unit\ntrim_code,tt sample 1,12,\n", "header"),
    ("row,where,value,unit,netlist\ntrim_code,tt sample 1,12,,schematic,extra\n", "fields"),
    ("row,where,value,unit,netlist\ntrim_code,tt sample 1,twelve,,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ntrim_code,tt sample 1,nan,,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\ntrim_code,tt sample 1,12,,guessed\n", "netlist"),
    ("row,where,value,unit,netlist\n,tt sample 1,12,,schematic\n", "empty"),
])
def test_garbled_values_fail(tmp_path, text, complaint):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(records.RecordError, match=complaint):
        records.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.read_values(tmp_path / "values.csv")


def test_row_lines_give_status_and_limit():
    rows = records.read_row_lines((CASES / "trim_spread" / "sim.log").read_text())
    assert list(rows) == ["trim_found", "spread_code", "spread_clipped", "spread_failed", "spread_iip3"]
    assert rows["spread_code"].status == "met"
    assert rows["spread_code"].limit == "at least 0, at most 31"
    assert rows["spread_clipped"].status == "missed"
    assert rows["spread_iip3"].limit == "at least -5"


def test_unmeasured_row_keeps_its_reason():
    text = "row nf, not measured: 1 of 1 runs gave no value: at ss_cold, ngspice: timestep too small\n"
    row = records.read_row_lines(text)["nf"]
    assert row.status == "not measured"
    assert "timestep too small" in row.text


@pytest.mark.parametrize("text", [
    "row gain, passed on the schematic: 13.2 dB (at least 10) at tt\n",
    "row gain, met on the schematic: 13.2 dB at tt\n",
    "row gain, met: 13.2 dB (at least 10) at tt\nrow gain, met: 13.1 dB (at least 10) at ss\n",
])
def test_garbled_row_lines_fail(text):
    with pytest.raises(records.RecordError):
        records.read_row_lines(text)


def test_no_values_have_no_netlist():
    with pytest.raises(records.RecordError):
        records.netlist_words([], "", ["lna_core"])


def test_extracted_cell_is_named():
    print("checking that a listed cell missing from the Schematic line reads as extracted")
    values = [records.Value("gain", "tt", 16.8, "dB", "schematic")]
    printed = "Not a sign-off. Schematic of lna_ctrl, lna_out; runs in build/x/spec\n"
    words = records.netlist_words(values, printed, ["lna_core", "lna_out", "lna_ctrl"])
    assert words.startswith("extracted layout of lna_core")
    assert "schematics of lna_out, lna_ctrl" in words


def test_missing_schematic_line_fails():
    print("checking that output with no Schematic line leaves the netlist unknown")
    values = [records.Value("gain", "tt", 16.8, "dB", "schematic")]
    with pytest.raises(records.RecordError):
        records.netlist_words(values, "row gain, met\n", ["lna_core"])


def test_library_cells_follow_the_include():
    print("checking the crossings configuration's cells through its include")
    cells = records.library_cells(records.ROOT / "benches" / "crossings.toml")
    assert cells[0] == "lna_core" and "lna_ctrl" in cells


def test_table_escapes_bars_and_checks_width():
    table = records.markdown_table(["A", "B"], [("x|y", 1)])
    assert table.splitlines() == ["| A | B |", "|---|---|", r"| x\|y | 1 |"]
    with pytest.raises(ValueError):
        records.markdown_table(["A", "B"], [("x",)])
