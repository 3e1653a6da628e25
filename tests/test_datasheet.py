# Datasheet measurement tests

import math

import numpy as np
import pytest

from benches import datasheet
from lna.trim import code_value
from benches.datasheet_table import DatasheetError

CASES = datasheet.ROOT / "tests" / "cases"
AC = CASES / "datasheet_ac.txt"
NOISE = CASES / "datasheet_noise.txt"


def test_gain_and_s11_known_answers():
    print("reading a three-point ac sweep with known gain and S11")
    sweep = datasheet.read_ac(AC)
    assert sweep.frequency == pytest.approx([2.40e9, 2.45e9, 2.50e9])

    # Gain is twice rfout over the EMF: 6, 3 and 1
    assert sweep.values["gain_db"] == pytest.approx([20 * math.log10(6), 20 * math.log10(3), 0.0], abs=1e-9)

    # 2 rfin / EMF - 1 is 0.2, 0.2j and 0.6
    expected = [20 * math.log10(0.2), 20 * math.log10(0.2), 20 * math.log10(0.6)]
    assert sweep.values["s11_db"] == pytest.approx(expected, abs=1e-9)


def test_gain_and_s11_catch_a_factor_of_two_and_a_sign():
    assert datasheet.gain_db(1, 3.0) == pytest.approx(15.563, abs=1e-3)
    assert abs(datasheet.gain_db(1, 3.0) - datasheet.gain_db(1, 1.5)) == pytest.approx(6.02, abs=0.01)
    assert datasheet.s11_db(1, 0.6) == pytest.approx(-13.979, abs=1e-3)
    assert datasheet.s11_db(1, -0.6) == pytest.approx(20 * math.log10(2.2), abs=1e-9)


def test_noise_figure_known_answers():
    print("reading a noise sweep at one, three and zero times 4kT0R")
    sweep = datasheet.read_noise(NOISE)
    assert sweep.values["nf_db"] == pytest.approx([10 * math.log10(2), 10 * math.log10(4), 0.0], abs=1e-6)
    assert datasheet.nf_db(math.sqrt(4 * datasheet.BOLTZMANN * 290 * 100)) == pytest.approx(
        10 * math.log10(3), abs=1e-6)


def test_value_at_and_band_worst():
    sweep = datasheet.read_ac(AC)
    assert datasheet.value_at(sweep, "gain_db", 2.45e9) == pytest.approx(20 * math.log10(3))
    assert datasheet.band_worst(sweep, "s11_db", 2.40e9, 2.50e9) == pytest.approx(20 * math.log10(0.6))
    assert datasheet.band_worst(sweep, "s11_db", 2.40e9, 2.45e9) == pytest.approx(20 * math.log10(0.2))
    with pytest.raises(DatasheetError, match="no point"):
        datasheet.value_at(sweep, "gain_db", 2.47e9)
    with pytest.raises(DatasheetError, match="fewer than two"):
        datasheet.band_worst(sweep, "s11_db", 2.44e9, 2.46e9)


def test_zero_values_fail():
    with pytest.raises(DatasheetError, match="source"):
        datasheet.gain_db(0, 1)
    with pytest.raises(DatasheetError, match="reflection is zero"):
        datasheet.s11_db(1, 0.5)
    with pytest.raises(DatasheetError, match="negative"):
        datasheet.nf_db([-1e-9])


def _garble(tmp_path, old, new):
    path = tmp_path / "ac.txt"
    path.write_text(AC.read_text().replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, complaint", [
    ("6.0000000000e-01", "six", "could not convert|six"),
    ("6.0000000000e-01", "nan", "non-finite"),
    ("6.0000000000e-01 0.0000000000e+00 ", "", "columns"),
    (" 2.4000000000e+09 6.0000000000e-01", " 2.4100000000e+09 6.0000000000e-01", "frequency column"),
    (" 2.5000000000e+09 5.0000000000e-01 0.0000000000e+00 2.5000000000e+09 4.0000000000e-01 0.0000000000e+00 2.5000000000e+09",
     " 2.4000000000e+09 5.0000000000e-01 0.0000000000e+00 2.4000000000e+09 4.0000000000e-01 0.0000000000e+00 2.4000000000e+09",
     "not rising"),
])
def test_garbled_sweep_fails(tmp_path, old, new, complaint):
    path = _garble(tmp_path, old, new)
    assert path.read_text() != AC.read_text()
    with pytest.raises(DatasheetError, match=complaint):
        datasheet.read_ac(path)


def test_missing_or_short_sweep_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_ac(tmp_path / "ac.txt")
    short = tmp_path / "short.txt"
    short.write_text(AC.read_text().splitlines()[0] + "\n")
    with pytest.raises(DatasheetError, match="fewer than two"):
        datasheet.read_ac(short)
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_noise(AC)


def test_printed_figures():
    text = "progress line\ngain_db_code0 = 16.806\n  nf_db_code0 = 2.4705\nother = x\n"
    assert datasheet.printed_figures(text, ["gain_db_code0", "nf_db_code0"]) == {
        "gain_db_code0": 16.806, "nf_db_code0": 2.4705}


@pytest.mark.parametrize("text, complaint", [
    ("gain = 1\n", "no figure nf"),
    ("gain = 1\nnf = 2\ngain = 1\n", "twice"),
    ("gain = 1\nnf = 2.3.4\n", "no number"),
    ("gain = 1\nnf = inf\n", "not finite"),
])
def test_garbled_printed_figures_fail(text, complaint):
    with pytest.raises(DatasheetError, match=complaint):
        datasheet.printed_figures(text, ["gain", "nf"])


def _model_text(codes, shift=0.0):
    lines = []
    for code in codes:
        low, high = -4.0 + code / 10, -3.0 - code / 10
        lines += [f"model_iip3_low_dbm_code{code} = {low}", f"model_iip3_high_dbm_code{code} = {high}",
                  f"model_iip3_dbm_code{code} = {min(low, high) + shift}"]
    return "\n".join(lines)


def test_model_codes_by_product():
    result = datasheet.model_codes_from_text(_model_text([0, 31]), [0, 31])
    assert result["low"] == {0: -4.0, 31: pytest.approx(-0.9)}
    assert result["high"] == {0: -3.0, 31: pytest.approx(-6.1)}


def test_model_codes_missing_or_inconsistent_fail():
    with pytest.raises(DatasheetError, match="code4"):
        datasheet.model_codes_from_text(_model_text([0, 31]), [0, 4, 31])
    with pytest.raises(DatasheetError, match="not the lower"):
        datasheet.model_codes_from_text(_model_text([0, 31], shift=0.5), [0, 31])


@pytest.mark.parametrize("text, code", [("17", 17), ("17.0", 17), ("0", 0), ("31.0", 31)])
def test_held_code_values(text, code):
    assert code_value(text) == code


@pytest.mark.parametrize("text", ["17.5", "32", "-1", "unset", ""])
def test_garbled_held_code_fails(text):
    with pytest.raises(ValueError):
        code_value(text)


def test_code_list_of_the_datasheet_runs():
    codes = datasheet.code_list()
    assert codes[0] == 0 and codes[-1] == 31
    assert len(codes) >= 6


def test_codes_of_the_two_products_must_agree(tmp_path, monkeypatch):
    config = tmp_path / "sheet.toml"
    config.write_text('[[spec]]\nname = "sheet_code_iip3_low"\nfigure = "a.b"\nat = {code = [0, 31]}\n'
                      '[[spec]]\nname = "sheet_code_iip3_high"\nfigure = "a.c"\nat = {code = [0, 16, 31]}\n')
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(DatasheetError, match="same code"):
        datasheet.code_list("sheet.toml")


def test_conditions_in_words():
    assert datasheet.conditions_text({"temp": 27}) == "27 C"
    assert datasheet.conditions_text({"temp": [-40, 85]}) == "-40 C and 85 C"
    assert datasheet.conditions_text({"vdd": 1.08, "temp": 27}) == "1.08 V, 27 C"


def _values(row, places):
    return [datasheet.records.Value(row, where, value, "dB", "schematic") for where, value in places]


def test_power_series_in_the_order_of_the_powers():
    values = _values("sheet_power_im3_low", [("tt pin=-30", -70.0), ("tt pin=-40", -100.0), ("tt pin=-35", -85.0),
                                             ("ss_hot pin=-40", -99.0), ("ss_hot pin=-35", -84.0),
                                             ("ss_hot pin=-30", -69.0)])
    rows = {"im3_low": "sheet_power_im3_low"}
    assert datasheet.power_series(values, rows, [-40.0, -35.0, -30.0], ["tt", "ss_hot"]) == {
        "tt": {"im3_low": [-100.0, -85.0, -70.0]}, "ss_hot": {"im3_low": [-99.0, -84.0, -69.0]}}


@pytest.mark.parametrize("places, complaint", [
    ([("tt pin=-40", -100.0), ("tt pin=-35", -85.0)], "expected"),
    ([("tt pin=-40", -100.0), ("tt pin=-35", -85.0), ("ss_hot pin=-30", -70.0)], "not at one pin"),
    ([("tt pin=-40", -100.0), ("tt pin=-35", -85.0), ("tt", -70.0)], "not at one pin"),
    ([("tt pin=-40", -100.0), ("tt pin=-35", -85.0), ("tt pin=-30 sample 1", -70.0)], "not at one pin"),
    ([("tt pin=-40", -100.0), ("tt pin=-35", -85.0), ("tt pin=-30", -70.0), ("tt pin=-30", -71.0)], "two values"),
])
def test_garbled_power_series_fails(places, complaint):
    with pytest.raises(DatasheetError, match=complaint):
        datasheet.power_series(_values("sheet_power_im3_low", places), {"im3_low": "sheet_power_im3_low"},
                               [-40.0, -35.0, -30.0], ["tt"])


def test_missing_corner_of_a_power_series_fails():
    values = _values("sheet_power_im3_low", [("tt pin=-40", -100.0), ("tt pin=-30", -70.0)])
    with pytest.raises(DatasheetError, match="ff_cold: input powers"):
        datasheet.power_series(values, {"im3_low": "sheet_power_im3_low"}, [-40.0, -30.0], ["tt", "ff_cold"])


def test_options_of_a_run_command():
    command = ("signoff sim benches/datasheet.toml twotone_power compression -D trim_codes=tt:21 -j 3 "
               "--corner tt --at pin=-30,-10 --out build/datasheet/compression")
    assert datasheet.command_options(command) == (["tt"], {"pin": [-30.0, -10.0]}, None)
    assert datasheet.command_options("signoff sim benches/datasheet.toml ac_sweep -j 3") == (None, {}, None)
    assert datasheet.command_options("signoff sim x model_held --samples 20 -D held_code=21 --samples 2")[2] == 2

    # A later --corner stands in for an earlier one, as in signoff sim
    assert datasheet.command_options("signoff sim x m --corner tt,ss_hot,ff_cold --corner tt")[0] == ["tt"]
    with pytest.raises(DatasheetError, match="not a list of numbers"):
        datasheet.command_options("signoff sim x m --at pin=-30,low")


def test_corners_of_the_datasheet_rows():
    assert datasheet.row_corners(datasheet.POWER_ROWS) == ["tt", "ss_hot", "ff_cold"]
    assert datasheet.row_corners(datasheet.SWEEP_ROWS) == ["tt", "ss_hot", "ff_cold"]
    assert datasheet.row_corners(datasheet.HELD_ROWS) == ["ss_hot", "ff_cold"]
    assert datasheet.row_corners(datasheet.CODE_ROWS) == ["tt"]


def test_power_lists_of_the_datasheet_runs():
    pins = datasheet.swept_list(datasheet.POWER_ROWS, "pin")
    assert pins[0] == -40 and pins[-1] == -20 and len(pins) >= 5
    pins = datasheet.swept_list(datasheet.COMPRESSION_ROWS, "pin")
    assert pins == sorted(pins) and len(pins) >= 3


def test_powers_of_a_group_must_agree(tmp_path, monkeypatch):
    config = tmp_path / "sheet.toml"
    config.write_text('[[spec]]\nname = "sheet_compression_gain"\nfigure = "a.b"\nat = {pin = [-30, -20]}\n'
                      '[[spec]]\nname = "sheet_compression_gain_late"\nfigure = "a.c"\nat = {pin = [-30, -25]}\n')
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(DatasheetError, match="same pin"):
        datasheet.swept_list(datasheet.COMPRESSION_ROWS, "pin", "sheet.toml")


def test_nominal_value_at_each_corner():
    values = _values("sheet_trim_code", [("tt temp=27", 21.0), ("ss_hot temp=27", 0.0), ("tt sample 1", 23.0)])
    assert datasheet.at_corners(values, "sheet_trim_code", ["tt", "ss_hot"]) == {"tt": 21.0, "ss_hot": 0.0}
    with pytest.raises(DatasheetError, match="no value at ff_cold"):
        datasheet.at_corners(values, "sheet_trim_code", ["tt", "ff_cold"])
    twice = _values("sheet_trim_code", [("tt temp=27", 21.0), ("tt", 20.0)])
    with pytest.raises(DatasheetError, match="more than one"):
        datasheet.at_corners(twice, "sheet_trim_code", ["tt"])
