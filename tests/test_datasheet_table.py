# Datasheet table tests

import pytest

from benches import datasheet_table as table
from benches import records
from benches.datasheet_table import DatasheetError

CASES = table.ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")


@pytest.fixture
def config():
    rows = (
        {"name": "gain", "figure": "ac.gain_db", "min": 10, "unit": "dB", "about": "Gain"},
        {"name": "nf", "figure": "noise.nf_db", "max": 4.5, "unit": "dB", "about": "Noise figure"},
        {"name": "iip3", "figure": "twotone.iip3_dbm", "min": -5, "unit": "dBm", "at": {"temp": 27}},
        {"name": "power", "figure": "startup.power_mw", "max": 10, "unit": "mW", "corners": ["tt"]},
        {"name": "bias_tracking", "figure": "core_dc.tracking_error_pct", "min": -10, "max": 10, "unit": "%"},
        {"name": "iip3_mismatch", "figure": "trim.iip3_dbm", "min": -5, "unit": "dBm", "samples": 20},
    )
    benches = tuple({"name": name} for name in ("ac", "noise", "twotone", "startup", "core_dc"))
    return table.Config("lna", CORNERS, rows, benches)


@pytest.fixture
def values():
    return records.read_values(CASES / "datasheet_values.csv")


@pytest.fixture
def text():
    return (CASES / "datasheet_sim.log").read_text()


PENDING = {"lna:spec:iip3_mismatch": "the model is not built yet"}


def test_rows_take_the_worst_at_each_corner(config, values, text):
    print("building the table from a run with two IIP3 values at tt and at ss_hot")
    rows = {row.name: row for row in table.spec_rows(config, values, text, PENDING, "extracted core")}
    assert rows["gain"].cells == {"tt": "16.81", "ss_hot": "14.18", "ff_cold": "16.61"}
    assert rows["gain"].limit == "at least 10 dB"
    assert rows["gain"].status == "met"
    assert rows["nf"].cells["tt"] == "2.47"
    assert rows["iip3"].cells == {"tt": "-2.26", "ss_hot": "0.41", "ff_cold": "-2.24"}
    assert rows["power"].cells == {"tt": "8.91"}
    assert rows["bias_tracking"].limit == "-10 to 10 %"
    assert rows["bias_tracking"].cells["ff_cold"] == "-3.15"
    assert rows["iip3_mismatch"].cells == {"tt": "open"}
    assert rows["iip3_mismatch"].source == "model"
    assert rows["iip3_mismatch"].status == "open, pending"
    assert rows["iip3_mismatch"].pending == "the model is not built yet"
    assert rows["gain"].pending == ""


def test_pending_rows_say_so(config, values, text):
    print("marking a missed row and a met row that stand in the pending list")
    missed = text.replace("row nf, met on the schematic", "row nf, missed on the schematic")
    pending = PENDING | {"lna:spec:nf": "the noise is too high", "lna:spec:power": "the budget is open"}
    rows = {row.name: row for row in table.spec_rows(config, values, missed, pending, "extracted core")}
    assert rows["nf"].status == "missed, pending"
    assert rows["nf"].pending == "the noise is too high"
    assert rows["power"].status == "met, pending"
    assert "missed, pending" in table.rows_markdown(list(rows.values()), CORNERS)


def test_run_corners_stand_in_for_the_rows(config, values, text):
    typical = [value for value in values if value.where.startswith("tt")]
    rows = {row.name: row for row in table.spec_rows(config, typical, text, PENDING, "extracted core", ["tt"])}
    assert rows["gain"].cells == {"tt": "16.81"}
    assert rows["power"].cells == {"tt": "8.91"}
    with pytest.raises(DatasheetError, match="not one of its corners"):
        table.spec_rows(config, values, text, PENDING, "extracted core", ["tt"])


@pytest.mark.parametrize("values, minimum, maximum, expected", [
    ([2.1, 2.47], None, 4.5, 2.47),
    ([2.47, 2.1], None, 4.5, 2.47),
    ([16.8, 14.2], 10, None, 14.2),
    ([14.2, 16.8], 10, None, 14.2),
    ([-3.2, 8.0], -10, 10, 8.0),
    ([8.0, -3.2], -10, 10, 8.0),
    ([-9.0, 8.0], -10, 10, -9.0),
])
def test_worst_in_both_orders(values, minimum, maximum, expected):
    assert table.worst(values, minimum, maximum) == expected


def test_worst_needs_values_and_a_limit():
    with pytest.raises(DatasheetError, match="no values"):
        table.worst([], 0, None)
    with pytest.raises(DatasheetError, match="no limit"):
        table.worst([1.0, 2.0])
    assert table.worst([1.0]) == 1.0


def test_open_row_must_be_pending(config, values, text):
    with pytest.raises(DatasheetError, match="iip3_mismatch .* not in the pending list"):
        table.spec_rows(config, values, text, {}, "extracted core")


def test_missing_corner_fails(config, values, text):
    kept = [value for value in values if (value.row, value.where) != ("gain", "ff_cold")]
    with pytest.raises(DatasheetError, match="gain has no value at ff_cold"):
        table.spec_rows(config, kept, text, PENDING, "extracted core")


def test_value_outside_the_row_corners_fails(config, values, text):
    extra = values + [records.Value("power", "ss_hot", 7.0, "mW", "schematic")]
    with pytest.raises(DatasheetError, match="power has values at ss_hot"):
        table.spec_rows(config, extra, text, PENDING, "extracted core")


def test_missing_or_unmeasured_row_line_fails(config, values, text):
    with pytest.raises(DatasheetError, match="no line for row nf"):
        table.spec_rows(config, values, "\n".join(line for line in text.splitlines()
                                                  if not line.startswith("row nf,")), PENDING, "x")
    unmeasured = text.replace("row nf, met on the schematic: 2.47 dB (at most 4.5) at tt",
                              "row nf, not measured: 1 of 3 runs gave no value: at tt, ngspice stopped")
    assert unmeasured != text
    with pytest.raises(DatasheetError, match="nf was not measured"):
        table.spec_rows(config, values, unmeasured, PENDING, "x")


def test_places():
    place = table.parse_place("tt code=4 sample 2")
    assert (place.corner, place.condition("code"), place.sample) == ("tt", 4.0, 2)
    place = table.parse_place("ss_hot temp=27")
    assert (place.corner, place.condition("temp"), place.sample) == ("ss_hot", 27.0, None)
    assert table.parse_place("tt code=31.0").condition("code") == 31.0
    for text in ("", "tt code", "tt code=four", "tt sample"):
        with pytest.raises(DatasheetError):
            table.parse_place(text)


def test_two_values_at_one_place_fail():
    values = [records.Value("gain", "tt", 16.8, "dB", "schematic"), records.Value("gain", "tt", 16.9, "dB", "schematic")]
    with pytest.raises(DatasheetError, match="two values at tt"):
        table.values_by_row(values)


def test_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lna:spec:flow_hold   the flow is not built yet\n\nmodel    not built\n")
    assert table.read_pending(path) == {"lna:spec:flow_hold": "the flow is not built yet", "model": "not built"}
    path.write_text("lna:spec:flow_hold\n")
    with pytest.raises(DatasheetError, match="no reason"):
        table.read_pending(path)
    path.write_text("model  a\nmodel  b\n")
    with pytest.raises(DatasheetError, match="twice"):
        table.read_pending(path)
    with pytest.raises(DatasheetError, match="no such file"):
        table.read_pending(tmp_path / "missing")


def test_generated_block_is_replaced():
    begin = table.BLOCK.format(which="begin", name="rows")
    end = table.BLOCK.format(which="end", name="rows")
    text = f"# Title\n\n{begin}\nold\n{end}\n\nAfter.\n"
    result = table.replace_block(text, "rows", "| new |")
    assert result == f"# Title\n\n{begin}\n| new |\n{end}\n\nAfter.\n"
    assert table.replace_block(result, "rows", "| new |") == result


@pytest.mark.parametrize("text", [
    "no markers\n",
    "{begin}\n{end}\n{begin}\n{end}\n",
    "{begin}\nonly the start\n",
    "{begin}\n<!-- stray -->\n{end}\n",
])
def test_garbled_blocks_fail(text):
    begin = table.BLOCK.format(which="begin", name="rows")
    end = table.BLOCK.format(which="end", name="rows")
    with pytest.raises(DatasheetError):
        table.replace_block(text.format(begin=begin, end=end), "rows", "x")


def test_limits_in_words():
    assert table.limit_text({"min": -3, "unit": "dBm"}) == "at least -3 dBm"
    assert table.limit_text({"max": 0.02}) == "at most 0.02"
    assert table.limit_text({"min": -10, "max": 10, "unit": "%"}) == "-10 to 10 %"


def test_sample_rows_take_the_typical_corner(config):
    rows = {row["name"]: row for row in config.rows}
    assert table.row_corners(rows["iip3_mismatch"], config) == ("tt",)
    assert table.row_corners(rows["power"], config) == ("tt",)
    assert table.row_corners(rows["gain"], config) == CORNERS
    with pytest.raises(DatasheetError, match="no corner tt"):
        table.row_corners(rows["iip3_mismatch"], table.Config("lna", ("ss_hot",), config.rows, ()))


def test_every_row_of_the_sign_off_has_a_source_and_corners():
    print("checking the source and corners of every row in signoff/lna.toml")
    config = table.load_config("signoff/lna.toml")
    rows = {row["name"]: row for row in config.rows}
    assert "noise_unassigned" not in rows
    for name in ("missing_noise", "trim_found", "iip3_model_typ"):
        assert name in rows
    for row in config.rows:
        bench = row["figure"].split(".")[0]
        assert table.row_source(bench, "extracted core"), row["name"]
        assert table.row_corners(row, config), row["name"]
    assert table.row_source("trim", "extracted core") == "model, extracted core"
    assert table.row_source("noise", "extracted core") == "extracted core"
    assert table.row_corners(rows["missing_noise"], config) == CORNERS
    assert table.row_corners(rows["trim_found"], config) == ("tt",)
