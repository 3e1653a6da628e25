# Trim spread record tests

import contextlib
import io
import shutil

import pytest

from benches import model_trim, records, trim_spread
from lna.trim import DEFAULT_CODES, find_code

CASES = records.ROOT / "tests" / "cases" / "trim_spread"
FAILED_ROWS = {
    "spread_code": "trim_code",
    "spread_clipped": "trim_clipped",
    "spread_iip3": "iip3_dbm",
}
LIMITS = trim_spread.row_limits(records.ROOT / trim_spread.CONFIG)


@pytest.fixture
def runs():
    return trim_spread.read_runs(CASES / "trim", ["tt", "ss"], 2)


@pytest.fixture
def row_lines():
    return records.read_row_lines((CASES / "sim.log").read_text())


@pytest.fixture
def failed_case(tmp_path):
    """The same run with ss sample 2's trim failed, as the model trim prints it."""
    shutil.copytree(CASES / "trim", tmp_path / "trim")
    (tmp_path / "trim" / "ss_temp_27.0_sample_2" / "command.log").write_text(
        "model IM3 at codes (1, 15, 29), 1.2 V, 27 C\nthe trim failed: G3 rises through its zero at code -1.68e+03 "
        "(slope 0.000226 A/V^3 per code), but it must fall from expansion to compression\ntrim_failed = 1\n")
    values = [value for value in records.read_values(CASES / "values.csv")
              if not (value.where == "ss temp=27.0 sample 2" and value.row in FAILED_ROWS)]
    lines = [line for line in (CASES / "sim.log").read_text().splitlines()
             if not any(line.startswith(f"row {row},") for row in FAILED_ROWS)]
    lines += [f"row {row}, not measured: 1 of 4 runs gave no value: at ss temp=27.0 sample 2, no line "
              f"'{figure} = number' was printed (only: trim_failed); see command.log" for row, figure in FAILED_ROWS.items()]
    return tmp_path / "trim", values, records.read_row_lines("\n".join(lines))


def test_runs_by_process_and_sample(runs):
    nominal, samples = runs
    assert [(sample.process, sample.sample, sample.code, sample.clipped) for sample in samples] == [
        ("tt", 1, 23, False), ("tt", 2, 27, False), ("ss", 1, 0, True), ("ss", 2, 0, True)]
    assert samples[2].zero == pytest.approx(-0.5654)
    assert samples[0].iip3_dbm == pytest.approx(-1.1725)
    assert (nominal["tt"].code, nominal["ss"].code, nominal["ss"].clipped) == (21, 0, True)


def test_values_agree_with_the_logs(runs):
    trim_spread.check_values(records.read_values(CASES / "values.csv"), runs[1])


def test_value_against_its_log_fails(runs):
    values = [records.Value("spread_code", "tt temp=27.0 sample 1", 22, "", "schematic")]
    with pytest.raises(records.RecordError, match="the log gives 23"):
        trim_spread.check_values(values, runs[1])


def test_spread_and_free_sigma(runs):
    tt, ss = trim_spread.spreads(runs[1])
    assert (tt.process, tt.samples, tt.low, tt.high, tt.clipped, tt.failed) == ("tt", 2, 23, 27, 0, 0)
    assert tt.mean == pytest.approx(25.0)
    assert tt.sigma == pytest.approx(2.8284, abs=1e-4)
    assert tt.free(0) == pytest.approx(8.839, abs=1e-3)
    assert tt.free(31) == pytest.approx(2.121, abs=1e-3)
    assert (ss.clipped, ss.sigma, ss.free(0)) == (2, 0, None)


def test_one_sample_has_no_sigma(runs):
    spread, = trim_spread.spreads(runs[1][:1])
    assert (spread.mean, spread.sigma, spread.free(31)) == (23, None, None)


def test_failed_trim_stays_in_the_record(failed_case):
    folder, values, row_lines = failed_case
    nominal, samples = trim_spread.read_runs(folder, ["tt", "ss"], 2)
    failed = samples[3]
    assert (failed.failed, failed.code, failed.iip3_dbm) == (True, None, None)
    trim_spread.check_values(values, samples)
    statuses = trim_spread.row_statuses(row_lines, samples)
    assert statuses["spread_code"] == "not judged, 1 failed trim gave no value"
    assert statuses["spread_failed"] == "missed"

    ss = trim_spread.spreads(samples)[1]
    assert (ss.samples, ss.trimmed, ss.failed, ss.clipped, ss.mean) == (2, 1, 1, 1, 0)
    text = trim_spread.document(samples, nominal, statuses, LIMITS, "model", "make trim-spread SAMPLES=2 PROCESSES='tt ss'", 2)
    assert "| ss | 2 | failed |  | none | none |" in text
    assert ("- ss sample 2: the model trim found no falling G3 zero, so it gave no code and no IIP3. The trim "
            "script says that G3 rises through its zero at code -1.68e+03 (slope 0.000226 A/V^3 per code), but it "
            "must fall from expansion to compression") in text
    assert "| ss | 0 (clipped) | 2 | 0.00 | none | 0 to 0 | 1 | 1 | none | none | 1.88 |" in text


def test_one_sign_trim_is_a_clipped_code(tmp_path):
    shutil.copytree(CASES / "trim", tmp_path / "trim")
    found = find_code(DEFAULT_CODES, [0.38, 0.383, 0.386])
    with contextlib.redirect_stdout(io.StringIO()) as printed:
        model_trim.print_trim(found)
    (tmp_path / "trim" / "tt_temp_27.0_sample_2" / "command.log").write_text(
        f"model IM3 at codes (1, 15, 29), 1.2 V, 27 C\n{printed.getvalue()}iip3_dbm = -3.1\n")
    nominal, samples = trim_spread.read_runs(tmp_path / "trim", ["tt", "ss"], 2)
    sample = samples[1]
    print(f"G3 positive at every fit code: code {sample.code}, clipped {sample.clipped}, failed {sample.failed}")
    assert (sample.code, sample.clipped, sample.failed) == (31, True, False)
    assert sample.zero == pytest.approx(found.zero, abs=1e-4)

    tt = trim_spread.spreads(samples)[0]
    assert (tt.samples, tt.trimmed, tt.clipped, tt.failed, tt.high) == (2, 2, 1, 0, 31)
    assert trim_spread.misses(samples)[0] == (
        f"tt sample 2: G3 is positive at every fit code, so the code was clipped to 31 (G3 zero at {found.zero:.2f})")
    assert trim_spread.misses(samples)[1].startswith("ss sample 1: G3 is negative at every fit code, so the code "
                                                     "was clipped to 0")


def test_unexplained_unmeasured_row_fails(runs, row_lines):
    lines = dict(row_lines)
    lines["spread_iip3"] = records.RowLine("spread_iip3", "not measured", "", "1 of 4 runs gave no value: at tt")
    with pytest.raises(records.RecordError, match="row spread_iip3 was not measured"):
        trim_spread.row_statuses(lines, runs[1])
    del lines["spread_failed"]
    with pytest.raises(records.RecordError, match="no line for row spread_failed"):
        trim_spread.row_statuses(lines, runs[1])


@pytest.mark.parametrize("text, complaint", [
    ("trim_code = 3\ntrim_clipped = 0\n", "printed no trim_failed"),
    ("trim_failed = 0\n", "no trim code, yet trim_failed = 0"),
    ("trim_failed = 1\niip3_dbm = -2\n", "yet iip3_dbm printed"),
    ("trim_code = 3\ntrim_zero = 3.2\ntrim_clipped = 0\ntrim_failed = 0\n", "without iip3_dbm"),
    ("trim_code = 3.5\ntrim_zero = 3.5\ntrim_clipped = 0\ntrim_failed = 0\niip3_dbm = -2\n", "not a code"),
    ("trim_code = 3\ntrim_zero = 3.2\ntrim_clipped = 0\ntrim_failed = 1\niip3_dbm = -2\n", "trim_failed = 1 with"),
    ("trim_failed = 1\ntrim_failed = 1\n", "printed twice"),
    ("trim_failed = nan\n", "not finite"),
])
def test_garbled_run_fails(tmp_path, text, complaint):
    shutil.copytree(CASES / "trim", tmp_path / "trim")
    (tmp_path / "trim" / "tt_temp_27.0_sample_1" / "command.log").write_text(text)
    with pytest.raises(records.RecordError, match=complaint):
        trim_spread.read_runs(tmp_path / "trim", ["tt", "ss"], 2)


def test_missing_or_unasked_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no run at tt sample 3"):
        trim_spread.read_runs(CASES / "trim", ["tt", "ss"], 3)
    with pytest.raises(records.RecordError, match="not asked for"):
        trim_spread.read_runs(CASES / "trim", ["tt"], 2)
    shutil.copytree(CASES / "trim", tmp_path / "trim")
    shutil.rmtree(tmp_path / "trim" / "ss_temp_27.0")
    with pytest.raises(records.RecordError, match="no run at ss nominal sample"):
        trim_spread.read_runs(tmp_path / "trim", ["tt", "ss"], 2)


def test_document_and_bias_notes_name_the_command(runs):
    nominal, samples = runs
    statuses = {row: "met" for row in trim_spread.ROWS}
    command = "make trim-spread SAMPLES=2 PROCESSES='tt ss'"
    text = trim_spread.document(samples, nominal, statuses, LIMITS, "extracted layout", command, 2)
    assert text.startswith("# Trim code spread\n")
    assert f"generated by `{command}` (benches/trim_spread.py)" in text
    assert "| tt | 21 | 2 | 25.00 | 2.83 | 23 to 27 | 0 | 0 | 8.8 | 2.1 | -1.25 |" in text
    assert "| ss | 1 | 0 | yes | -0.57 | 1.88 |" in text
    notes = trim_spread.bias_notes(trim_spread.spreads(samples), command, 2)
    assert f"(`{command}`, Trim code spread)" in notes
    assert "| tt | 25.00 | 2.83 | 23 to 27 | 0 | 0 | 8.8 | 2.1 |" in notes


def test_progress_reports_finished_samples(tmp_path, capsys):
    for name, text in (("ss_temp_27.0_sample_1", "trim_code = 0\ntrim_clipped = 1\niip3_dbm = 1.8793\n"),
                       ("ss_temp_27.0_sample_2", "trim_failed = 1\n"),
                       ("tt_temp_27.0_sample_1", "trim_code = 23\ntrim_clipped = 0\n"),
                       ("tt_temp_27.0", "trim_code = 21\ntrim_clipped = 0\niip3_dbm = -0.8585\n")):
        folder = tmp_path / "spec" / "trim" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    progress = trim_spread.Progress(tmp_path, 4)
    progress()
    progress()
    assert capsys.readouterr().out == (
        "[1/4] ss sample 1 done: code 0, clipped, IIP3 1.88 dBm\n"
        "[2/4] ss sample 2 done: no falling G3 zero, trim failed\n")


def test_limits_from_the_configuration(tmp_path):
    assert LIMITS["spread_code"] == "at least 0, at most 31"
    assert LIMITS["spread_iip3"] == "at least -5"
    assert LIMITS["spread_failed"] == "at most 0"
    path = tmp_path / "spread.toml"
    path.write_text('[[spec]]\nname = "spread_code"\nfigure = "trim.trim_code"\nmin = 0\n')
    with pytest.raises(records.RecordError, match="no limit for row spread_clipped"):
        trim_spread.row_limits(path)
