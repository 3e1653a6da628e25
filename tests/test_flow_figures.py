# Flow report reader tests

import re
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, text, name="slack.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def corners_reversed(text):
    # Put the fast corner's sections ahead of the slow corner's
    head, rest = text.split("== slow setup\n", 1)
    slow, rest = rest.split("== fast setup\n", 1)
    fast, tail = rest.split("== end\n", 1)
    return head + "== fast setup\n" + fast + "== slow setup\n" + slow + "== end\n" + tail


def test_routed_report():
    slacks = figures.read_slack(CASES / "flow_slack.rpt")
    assert set(slacks) == {("slow", "setup"), ("slow", "hold"), ("fast", "setup"), ("fast", "hold")}
    assert len(slacks[("slow", "setup")]) == 7
    assert slacks[("fast", "hold")]["pd"] == pytest.approx(4.4358)
    assert figures.worst_slack(slacks, "setup") == (pytest.approx(4.6957), "slow", "pd")
    assert figures.worst_slack(slacks, "hold") == (pytest.approx(4.2610), "fast", "dac_bn[1]")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_both_corners(tmp_path, reverse):
    text = (CASES / "flow_slack_corners.rpt").read_text()
    if reverse:
        text = corners_reversed(text)
        assert text.index("== fast setup") < text.index("== slow setup")
    slacks = figures.read_slack(write(tmp_path, text))
    assert figures.worst_slack(slacks, "setup") == (pytest.approx(-0.15), "fast", "dac_bn[2]")
    assert figures.worst_slack(slacks, "hold") == (pytest.approx(0.3), "slow", "dac_bn[4]")


def test_unconstrained_report_fails():
    with pytest.raises(figures.ReportError, match="no constrained path"):
        figures.read_slack(CASES / "flow_slack_unconstrained.rpt")


def test_infinite_slack_fails(tmp_path):
    text = (CASES / "flow_slack.rpt").read_text()
    text = text.replace("8.0000    3.3043    4.6957 (MET)", "   INF    3.3043       INF (MET)")
    with pytest.raises(figures.ReportError, match="unconstrained"):
        figures.read_slack(write(tmp_path, text))


def test_missing_output_fails(tmp_path):
    text = (CASES / "flow_slack.rpt").read_text()
    text = re.sub(r"^pdb \(output\)\s+8\.0000\s+2\.5257.*\n", "", text, flags=re.M)
    with pytest.raises(figures.ReportError, match="fast setup: outputs pdb are not constrained"):
        figures.read_slack(write(tmp_path, text))


@pytest.mark.parametrize("old, new, complaint", [
    ("4.6957 (MET)", "4.69x7 (MET)", "not a number"),
    ("pd (output)                             8.0000    3.3043", "pd (output) 8.0000", "can't read"),
    ("== end\n", "", "cut short"),
    ("== fast hold\n", "", "min_delay/hold group"),
    ("== slow hold\n", "== slow skew\n", "unknown section"),
    ("== outputs", "== ports", "unknown section"),
    ("max_delay/setup group vclk", "min_delay/hold group vclk", "holds a min_delay/hold group"),
])
def test_garbled_report_fails(tmp_path, old, new, complaint):
    text = (CASES / "flow_slack.rpt").read_text()
    assert old in text
    with pytest.raises(figures.ReportError, match=complaint):
        figures.read_slack(write(tmp_path, text.replace(old, new, 1)))


def test_missing_section_fails(tmp_path):
    text = (CASES / "flow_slack.rpt").read_text()
    text = text[:text.index("== fast hold")] + "== end\n"
    with pytest.raises(figures.ReportError, match="no section for fast hold"):
        figures.read_slack(write(tmp_path, text))


def test_missing_report_fails(tmp_path):
    with pytest.raises(figures.ReportError, match="no such slack report"):
        figures.read_slack(tmp_path / "slack.rpt")


def test_route_violations_counted():
    assert figures.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.log") == 5


def test_clean_route_takes_the_last_count():
    count = figures.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.log")
    assert count == 0


def test_route_counts_must_agree():
    with pytest.raises(figures.ReportError, match="counted 0 violations and its report lists 5"):
        figures.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route_clean.log")


@pytest.mark.parametrize("drc, log, complaint", [
    ("flow_route_drc.rpt", None, "no such route log"),
    (None, "flow_route.log", "no such route DRC report"),
])
def test_missing_route_file_fails(tmp_path, drc, log, complaint):
    drc_path = CASES / drc if drc else tmp_path / "5_route_drc.rpt"
    log_path = CASES / log if log else tmp_path / "5_2_route.log"
    with pytest.raises(figures.ReportError, match=complaint):
        figures.route_violations(drc_path, log_path)


def test_garbled_route_files_fail(tmp_path):
    drc = (CASES / "flow_route_drc.rpt").read_text().replace("\tbbox = (75.2550", "\tbox (75.2550")
    with pytest.raises(figures.ReportError, match="can't read DRC line"):
        figures.route_violations(write(tmp_path, drc, "drc.rpt"), CASES / "flow_route.log")
    log = write(tmp_path, "[INFO DRT-0194] Start detail routing.\n", "route.log")
    with pytest.raises(figures.ReportError, match="no violation count"):
        figures.route_violations(CASES / "flow_route_drc_clean.rpt", log)


def test_figures_printed_only_when_all_reports_read(capsys):
    status = figures.main(["--slack", str(CASES / "flow_slack.rpt"),
                           "--drc", str(CASES / "flow_route_drc_clean.rpt"),
                           "--route-log", str(CASES / "flow_route_clean.log")])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert printed == ["setup_slack_ns = 4.6957", "hold_slack_ns = 4.2610", "route_violations = 0"]

    status = figures.main(["--slack", str(CASES / "flow_slack_unconstrained.rpt"),
                           "--drc", str(CASES / "flow_route_drc_clean.rpt"),
                           "--route-log", str(CASES / "flow_route_clean.log")])
    assert status == 1
    assert "=" not in capsys.readouterr().out
