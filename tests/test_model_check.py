# Model check record tests

import shutil
import sys

import pytest

from benches import agreement, model_check, records

CASES = records.ROOT / "tests" / "cases" / "model_check"


@pytest.fixture
def figures():
    path = CASES / "held_command.log"
    return records.figures_of(path.read_text(), path)


@pytest.fixture
def held_folder(tmp_path, monkeypatch):
    # Lay the fixture out as signoff sim does under a private root
    monkeypatch.setattr(model_check, "ROOT", tmp_path)
    run = tmp_path / model_check.OUT / "held" / "spec" / "check_held" / "tt_temp_-40.0"
    run.mkdir(parents=True)
    shutil.copy(CASES / "held_command.log", run / "command.log")
    return run


def held_draw():
    return model_check.draws(7, 2, [-40.0])["held"]


def test_figures_skip_log_lines(figures):
    assert figures["trim_code"] == 21
    assert figures["measure_temp"] == -40
    assert figures["transistor_g3_high_q_trimmed_code21_m30"] == pytest.approx(0.369)
    assert not any(name.startswith("fine_") for name in figures)


def test_figure_twice_fails():
    with pytest.raises(records.RecordError, match="printed twice"):
        records.figures_of("trim_code = 21\ntrim_code = 22\n", "log")


def test_figure_not_a_number_fails():
    with pytest.raises(records.RecordError, match="not a number"):
        records.figures_of("error_trimmed_db = nan(ind)\n", "log")
    with pytest.raises(records.RecordError, match="not finite"):
        records.figures_of("error_trimmed_db = inf\n", "log")


def test_held_case_passes(figures):
    model_check.check_case(figures, "log", -40.0)


def test_code_not_trimmed_at_27_fails(figures):
    figures["trim_temp"] = -40
    with pytest.raises(model_check.CheckError, match="not at 1.2 V and 27 C"):
        model_check.check_case(figures, "log", -40.0)


def test_wrong_temperature_fails(figures):
    with pytest.raises(model_check.CheckError, match="not at 85 C"):
        model_check.check_case(figures, "log", 85.0)


def test_missing_figure_fails(figures):
    del figures["transistor_g3_low_i_trimmed_code21_m40"]
    with pytest.raises(model_check.CheckError, match="transistor_g3_low_i_trimmed_code21_m40"):
        model_check.check_case(figures, "log", -40.0)


def test_transistor_figure_must_be_the_worse_power(figures):
    figures["transistor_iip3_low_trimmed_dbm"] = figures["transistor_iip3_low_m40_dbm"]
    with pytest.raises(model_check.CheckError, match="worse of the two powers"):
        model_check.check_case(figures, "log", -40.0)


def test_total_must_be_the_worse_product(figures):
    figures["error_trimmed_db"] = figures["error_trimmed_high_db"]
    with pytest.raises(model_check.CheckError, match="error_trimmed_db"):
        model_check.check_case(figures, "log", -40.0)


def test_draw_cases_read_the_run_folders(held_folder):
    cases = model_check.draw_cases(held_draw(), 2, [-40.0])
    assert [(case.label, case.temp) for case in cases] == [("Nominal sample at −40 C", -40.0)]


def test_missing_temperature_fails(held_folder):
    with pytest.raises(model_check.CheckError, match="expected temperatures -40, 85 C"):
        model_check.draw_cases(model_check.draws(7, 2, [-40.0, 85.0])["held"], 2, [-40.0, 85.0])


def test_missing_command_log_fails(held_folder):
    (held_folder / "command.log").unlink()
    with pytest.raises(model_check.CheckError, match="no such file"):
        model_check.draw_cases(held_draw(), 2, [-40.0])


def test_sample_count_must_match(tmp_path, monkeypatch):
    monkeypatch.setattr(model_check, "ROOT", tmp_path)
    draw = model_check.draws(7, 2, [-40.0])["seed"]
    run = tmp_path / draw.out() / "spec" / "check_sample" / "tt_sample_70001"
    run.mkdir(parents=True)
    with pytest.raises(model_check.CheckError, match="expected 2 samples"):
        model_check.draw_cases(draw, 2, [-40.0])


def test_commands_name_seed_samples_and_temperatures():
    every = model_check.draws(7, 2, [-40.0, 85.0])
    assert every["default"].command()[-4:] == ["--samples", "2", "--out", "build/model_check/seed_default"]
    assert "--seed" not in every["default"].command()
    assert every["seed"].command()[-6:-2] == ["--samples", "2", "--seed", "7"]
    assert every["held"].command()[-4:-2] == ["--at", "temp=-40,85"]
    for draw in every.values():
        assert draw.command()[5:9] == ["tt", "-j", "1", *draw.command()[8:9]]


def test_rows_mark_the_miss(figures):
    case = model_check.Case("Nominal sample at -40 C", -40.0, figures)
    rows = model_check.iip3_rows([case], "")
    assert rows[0] == ("Nominal sample at -40 C", "21 (21.05)", "2f1−f2", "+5.10", "+3.90", "+2.60", "+2.60",
                       "2.50", "missed")
    assert rows[1][-2:] == ("0.24", "within")
    assert model_check.iip3_rows([case], "_rfd")[1][-2:] == ("0.49", "within")


def test_miss_line_names_the_setting_power(figures):
    case = model_check.Case("Nominal sample at -40 C", -40.0, figures)
    lines = model_check.miss_lines([case])
    assert len(lines) == 1
    assert "2f1−f2 at code 21: 2.50 dB, the model above the transistors" in lines[0]
    assert "set at −30 dBm, and against −40 dBm alone the difference is 1.20 dB" in lines[0]
    assert "+0.003 +0.128j A/V³ against the transistors' −0.065 +0.152j" in lines[0]


def test_g3_rows_give_both_powers(figures):
    case = model_check.Case("Nominal sample at -40 C", -40.0, figures)
    assert model_check.g3_rows([case])[1] == ("Nominal sample at -40 C", "2f2−f1", "+0.040 +0.348j",
                                              "+0.020 +0.315j", "−0.029 +0.369j")


def test_section_names_commands_and_netlist(figures):
    draw = held_draw()
    case = model_check.Case("Nominal sample at -40 C", -40.0, figures)
    text = model_check.section([(draw, [case])], [draw.command()], ["extracted layout of lna_core"])
    assert "benches/model_check.toml check_held --corner tt -j 1 --at temp=-40" in text
    assert "from the extracted layout of lna_core, in these runs" in text
    assert "0 of 1 cases are within 2 dB" in text
    assert "Cases outside the limit at rfout" in text


def test_section_refuses_mixed_netlists(figures):
    draw = held_draw()
    case = model_check.Case("Nominal sample at -40 C", -40.0, figures)
    with pytest.raises(model_check.CheckError, match="different netlists"):
        model_check.section([(draw, [case]), (draw, [case])], [], ["extracted layout", "schematic"])


def test_block_replaced_once():
    text = "# Volterra model\n\n<!-- begin generated by benches/model_check.py -->\nold\n" \
           "<!-- end generated by benches/model_check.py -->\n\n## Noise\n"
    assert model_check.replace_block(text, "new table") == (
        "# Volterra model\n\n<!-- begin generated by benches/model_check.py -->\nnew table\n"
        "<!-- end generated by benches/model_check.py -->\n\n## Noise\n")
    with pytest.raises(model_check.CheckError, match="exactly one"):
        model_check.replace_block(text + text, "new table")


def test_model_document_has_the_block():
    model_check.replace_block(model_check.DOCUMENT.read_text(), "table")


def test_agreement_options(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["agreement.py", "--trimmed-only", "--jobs", "1"])
    args = agreement.arguments()
    assert args.trimmed_only and args.jobs == 1
    monkeypatch.setattr(sys, "argv", ["agreement.py"])
    args = agreement.arguments()
    assert not args.trimmed_only and args.jobs == agreement.JOBS
    monkeypatch.setattr(sys, "argv", ["agreement.py", "--jobs", "0"])
    with pytest.raises(SystemExit):
        agreement.arguments()


def test_sample_cases_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(model_check, "ROOT", tmp_path)
    draw = model_check.draws(7, 2, [-40.0])["seed"]
    for number in (70002, 70001):
        run = tmp_path / draw.out() / "spec" / "check_sample" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        shutil.copy(CASES / "sample_command.log", run / "command.log")
    cases = model_check.draw_cases(draw, 2, [-40.0])
    assert [case.label for case in cases] == ["Sample 70001 (seed 7)", "Sample 70002 (seed 7)"]
    assert {case.temp for case in cases} == {27.0}
