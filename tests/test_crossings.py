# Crossings record tests

import re
import shlex
import tomllib

import pytest

from benches import crossings, records

CASES = records.ROOT / "tests" / "cases"
SS_COLD = [{"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"}]


@pytest.fixture
def row_lines():
    return records.read_row_lines((CASES / "crossings_sim.log").read_text())


@pytest.fixture
def results(row_lines):
    values = crossings.by_place(records.read_values(CASES / "crossings_values.csv"))
    return {"ss_cold": (values, row_lines)}


@pytest.fixture
def reference():
    return crossings.by_place(records.read_values(CASES / "crossings_reference_values.csv"))


def sign_off_rows():
    """The [[spec]] rows of signoff/lna.toml and the limits file that it includes, by name."""
    rows = {}
    path = records.ROOT / "signoff" / "lna.toml"
    while path:
        config = tomllib.loads(path.read_text())
        rows |= {row["name"]: row for row in config.get("spec", [])}
        path = records.ROOT / config["include"] if "include" in config else None
    return rows


def expanded(name, loop):
    if not loop:
        return {name}
    variable, values = loop
    return {name.replace("{$" + variable + "}", value).replace("$" + variable, value) for value in values}


def deck_names(text):
    """The names that an ngspice deck prints through print, echo and meas, its foreach loops expanded."""
    names, loop = set(), None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "foreach":
            loop = words[1], words[2:]
        elif words[0] == "end":
            loop = None
        elif words[0] == "print":
            for word in words[1:]:
                if word == ">":
                    break
                names |= expanded(word, loop)
        elif words[0] == "echo" and (match := re.match(r'echo\s+"?([\w{}$]+)\s*=', line.strip())):
            names |= expanded(match[1], loop)
        elif words[0] == "meas":
            names.add(words[2])
    return names


def script_names(command):
    """The names that a Python bench command or post script prints as 'name = ...'."""
    words = shlex.split(command)
    if "-m" in words:
        path = records.ROOT / (words[words.index("-m") + 1].replace(".", "/") + ".py")
    else:
        path = records.ROOT / next(word for word in words if word.endswith(".py"))
    return set(re.findall(r'print\(f?"(\w+) = ', path.read_text()))


def bench_names(bench):
    """Every name that a bench of signoff/lna.toml prints, from its deck, command and post script."""
    names = set()
    if "deck" in bench:
        names |= deck_names((records.ROOT / bench["deck"]).read_text())
    for key in ("command", "post"):
        if key in bench:
            names |= script_names(bench[key])
    return names


def test_configuration_adds_the_four_crossings():
    corners = crossings.own_corners(records.ROOT / crossings.CONFIG)
    assert [(corner["name"], corner["process"], corner["vdd"], corner["temp"], crossings.passives(corner))
            for corner in corners] == [
        ("ss_cold", "ss", 1.08, -40, "wcs"), ("ff_hot", "ff", 1.08, 85, "bcs"),
        ("ss_bcs", "ss", 1.08, 85, "bcs"), ("ff_wcs", "ff", 1.32, -40, "wcs")]


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('include = "signoff/lna.toml"\n')
    with pytest.raises(records.RecordError, match="no \\[\\[corner\\]\\]"):
        crossings.own_corners(path)


def test_every_figure_is_a_row_of_the_configuration():
    config = tomllib.loads((records.ROOT / crossings.CONFIG).read_text())
    own = {row["name"]: row["figure"] for row in config["spec"]}
    figures = {row: own[row] for row in (*(row for _, _, row, _ in crossings.BLOCK_FIGURES), *crossings.REFERENCE_ROWS)
               if row in own}
    assert figures["pair_alone_ma"] == "out_stage.pair_ma"
    assert figures["pair_alone_out"] == "out_stage.out_v"
    assert figures["pair_alone_gm"] == "out_stage.stage_gm_ms"
    assert figures["pair_alone_open_loop"] == "out_stage.open_loop_gain"
    assert figures["pair_alone_loop_gain"] == "out_stage.loop_gain"
    assert figures["pair_code0_ma"] == "startup.pair_code0_ma"
    assert figures["pair_code31_ma"] == "startup.pair_code31_ma"
    assert figures["pair_out_code0"] == "startup.pair_out_code0_v"
    assert figures["pair_stage_gain"] == "ac.stage_gain_db_code16"
    assert "pair_alone_gain" not in own
    assert {bench for _, bench, _, _ in crossings.BLOCK_FIGURES} <= set(crossings.BENCHES)
    assert set(crossings.REFERENCE_BENCHES) <= set(crossings.BENCHES)
    assert "dc_loop" in crossings.BENCHES


def test_every_row_is_printed_by_its_bench():
    config = tomllib.loads((records.ROOT / crossings.CONFIG).read_text())
    rows = sign_off_rows() | {row["name"]: row for row in config["spec"]}
    benches = {bench["name"]: bench for bench in tomllib.loads((records.ROOT / "signoff" / "lna.toml").read_text())["bench"]}
    wanted = (*crossings.JUDGED, *crossings.TYPICAL_ONLY, *(row for _, _, row, _ in crossings.BLOCK_FIGURES),
              *crossings.REFERENCE_ROWS)
    printed = {name: bench_names(benches[name]) for name in crossings.BENCHES}
    for row in dict.fromkeys(wanted):
        bench, name = rows[row]["figure"].split(".")
        print(f"row {row} reads {bench}.{name}")
        assert bench in crossings.BENCHES, f"row {row} reads bench {bench}, which the crossings do not run"
        assert name in printed[bench], f"row {row} reads {name}, which bench {bench} does not print"


def test_bench_names_follow_foreach():
    text = 'foreach c 0 31\n  echo "pair_code{$c}_ma = $&pair"\n  echo "gain_db_code$c = $&g"\nend\nprint a b > x.txt\n'
    assert deck_names(text) == {"pair_code0_ma", "pair_code31_ma", "gain_db_code0", "gain_db_code31", "a", "b"}


def test_judged_rows_include_the_output_bias_loop():
    rows = sign_off_rows()
    assert {"startup", "power_down", "dc_loop_margin"} <= set(crossings.JUDGED)
    assert rows["power_down"]["figure"] == "function.off_isolation_db"
    assert rows["dc_loop_margin"]["figure"] == "dc_loop.dc_loop_pm_deg"
    for row in crossings.JUDGED:
        assert "corners" not in rows[row], f"row {row} is held at fewer corners, so no crossing judges it"
        assert not rows[row].get("stretch"), f"row {row} is a stretch row, which gates nothing"
        assert row in crossings.ROW_TITLES


def test_passives_mixed():
    assert crossings.passives({"res": "bcs", "cap": "wcs"}) == "res bcs, cap wcs, hbt typ"


def test_repeated_place_fails():
    value = records.Value("gain", "ss_cold", 13.2, "dB", "schematic")
    with pytest.raises(records.RecordError, match="two values"):
        crossings.by_place([value, value])


def test_spec_table_keeps_status_and_limit(results):
    lines = crossings.spec_table(["ss_cold"], results).splitlines()
    assert "| Gain from the matched input (dB) | at least 10 | 16.95 met |" in lines
    assert "| Start-up (us) | at most 10 | 2.222 met |" in lines
    assert "| Isolation 200 ns after en falls (dB) | at least 30 | 58.33 met |" in lines
    assert "| Phase margin of the output bias loop (deg) | at least 45 | 91.1 met |" in lines
    assert "| Supply power at code 31 (mW) | at most 10 | 5.812 (tt only) |" in lines


def test_unread_figure_fails(results, row_lines):
    values = results["ss_cold"][0]
    wanted = ("startup", "pair_code0_ma")
    crossings.check_measured(wanted, ["ss_cold"], values, row_lines, "ss_cold")

    lines = dict(row_lines)
    lines["pair_code0_ma"] = records.RowLine("pair_code0_ma", "not measured", "", "1 of 1 runs gave no value")
    with pytest.raises(records.RecordError, match="row pair_code0_ma was not measured"):
        crossings.check_measured(wanted, ["ss_cold"], values, lines, "ss_cold")
    del lines["pair_code0_ma"]
    with pytest.raises(records.RecordError, match="printed no line for row pair_code0_ma"):
        crossings.check_measured(wanted, ["ss_cold"], values, lines, "ss_cold")
    kept = {key: value for key, value in values.items() if key != ("startup", "ss_cold")}
    with pytest.raises(records.RecordError, match="row startup has no value at ss_cold"):
        crossings.check_measured(wanted, ["ss_cold"], kept, row_lines, "ss_cold")


def test_dac_against_typical(results, reference):
    values = crossings.every_corner(["ss_cold"], results, reference)
    table = crossings.dac_table(["ss_cold"], values).splitlines()
    assert "| ss_cold | 176.96 | 371.73 | 98.5 | 2.101 |" in table
    assert "| tt | 179.34 | 377.20 | 100.0 | 2.103 |" in table
    assert "| ff_cold | 180.04 | 378.76 | 100.4 | 2.104 |" in table


def test_pair_at_every_corner(results, reference):
    values = crossings.every_corner(["ss_cold"], results, reference)
    table = crossings.pair_table(["ss_cold"], values).splitlines()
    assert "| tt | 2.390 | 2.389 | 100.0 | 0.687 | 11.28 |" in table
    assert "| ss_cold | 2.031 | 2.031 | 85.0 | 0.477 | 11.63 |" in table
    assert crossings.pair_summary(["ss_cold"], values) == (
        "The pair's current in the macro is lowest at ss_cold, 2.031 mA, 85.0% of its 2.390 mA at tt, "
        "and the stage's gain runs from 10.59 to 11.79 dB over these corners.")


def test_stage_alone_at_every_corner(results, reference):
    values = crossings.every_corner(["ss_cold"], results, reference)
    table = crossings.alone_table(["ss_cold"], values).splitlines()
    assert table[0] == "| Corner | Current (mA) | Output (V) | gm (mS) | Open-loop gain | Loop gain |"
    assert "| tt | 2.372 | 0.687 | 48.8 | 4.03 | 1.13 |" in table
    assert "| ss_hot | 2.156 | 0.539 | 43.2 | 3.73 | 0.78 |" in table
    assert "| ss_cold | 2.045 | 0.477 | 50.2 | 4.19 | 0.86 |" in table
    assert crossings.alone_summary(["ss_cold"], values) == (
        "Alone, the stage's output sits between 0.477 and 0.831 V, and its loop gain runs from 0.78 to 1.50 "
        "over these corners.")


def test_document_lists_misses(results, reference):
    text = crossings.document(SS_COLD, results, reference, "extracted layout")
    assert text.startswith("# Crossings\n")
    assert "generated by `make crossings`" in text
    assert "Every row above was met at every crossing." in text
    reduced = crossings.document(SS_COLD, results, reference, "extracted layout", "python -m benches.crossings --corners ss_cold")
    assert "generated by `python -m benches.crossings --corners ss_cold`" in reduced
    assert "At ss_cold the current at code 31 is 371.73 uA, 98.5% of its 377.20 uA at tt" in text
    assert "## Output stage" in text
    for stale in ("vbp", "replicas", "two NMOS", "pair's gain", "Gain alone"):
        assert stale not in text, f"the record still speaks of {stale!r}"

    values, row_lines = results["ss_cold"]
    lines = dict(row_lines)
    lines["nf"] = records.RowLine("nf", "missed", "at most 4.5", "")
    text = crossings.document(SS_COLD, {"ss_cold": (values, lines)}, reference, "extracted layout")
    assert "Missed: Noise figure (dB) at ss_cold." in text
    assert "Every row above was met" not in text

    lines["dc_loop_margin"] = records.RowLine("dc_loop_margin", "missed", "at least 45", "")
    text = crossings.document(SS_COLD, {"ss_cold": (values, lines)}, reference, "extracted layout")
    assert ("Missed: Noise figure (dB) at ss_cold; Phase margin of the output bias loop (deg) at ss_cold."
            in text)
