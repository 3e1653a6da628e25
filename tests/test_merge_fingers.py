# Finger merge tests: layout/merge_fingers.py on a made-up cell (tests/cases/merge_fingers)
#
# The cell demo has PCell A of 3 fingers and PCell B of 2 (mirrored), which share all
# their terminals, the single-finger device C between them on other nets, a dummy D and
# a single finger E. Magic's flat.ext lists the devices in another order than the netlist.

import json
import os
import subprocess

import pytest

CASE = "tests/cases/merge_fingers"
SCRIPT = "layout/merge_fingers.py"

MERGED_A = "X1 mid in out vss sg13_lv_nmos ad=1.15p pd=8.3u as=1.95p ps=12.1u w=6u l=0.13u ng=3 pre_layout=0 rfmode=1"
MERGED_B = "X0 out in mid vss sg13_lv_nmos ad=1.35p pd=8.6u as=0.85p ps=5.7u w=4u l=0.13u ng=2 pre_layout=0 rfmode=1"
KEPT = ("X2 ", "X4 ", "X7 ", "Cw0 ", "Cw1 ", "Cw2 ", ".subckt ", ".ends")


def case_text(name):
    with open(os.path.join(CASE, name)) as handle:
        return handle.read()


def run_merge(python, folder, netlist=None, ext=None, spice=None, log=None, layout=None, drop=None):
    """Lay out one case in folder, changed where given, and run the merge on it."""
    extraction = folder / "extraction"
    extraction.mkdir()
    files = {
        "flat.ext": ext if ext is not None else case_text("flat.ext"),
        "flat.spice": spice if spice is not None else case_text("flat.spice"),
        "extract.log": log if log is not None else case_text("extract.log"),
    }
    for name, text in files.items():
        if name != drop:
            (extraction / name).write_text(text)
    (folder / "demo.spice").write_text(netlist if netlist is not None else case_text("demo.spice"))
    description = layout if layout is not None else json.loads(case_text("layout.json"))
    (folder / "layout.json").write_text(json.dumps(description))
    subprocess.run([python, "tests/merge_layout.py", str(folder / "layout.json"), str(folder / "demo.gds")], check=True)
    output = folder / "merged.spice"
    result = subprocess.run(
        [python, SCRIPT, "--cell", "demo", "--netlist", str(folder / "demo.spice"), "--extraction", str(extraction),
         "--gds", str(folder / "demo.gds"), "--output", str(output)],
        capture_output=True, text=True,
    )
    print(result.stdout + result.stderr)
    return result, output


def expect_failure(result, output, words):
    print(f"  expect a non-zero exit and {words!r} in the message")
    assert result.returncode != 0
    assert words in result.stderr
    assert not output.exists()


def test_two_pcells_merged(klayout_python, tmp_path):
    result, output = run_merge(klayout_python, tmp_path)
    assert result.returncode == 0
    lines = output.read_text().splitlines()
    given = case_text("demo.spice").splitlines()
    instances = [line for line in lines if line.startswith("X")]
    print(f"  {len(instances)} instances: A and B merged, C, D and E kept")
    assert len(instances) == 5
    print(f"  A, 3 fingers with one turned round: {MERGED_A}")
    assert MERGED_A in lines
    print(f"  B, 2 fingers on the same nets as A, one each way: {MERGED_B}")
    assert MERGED_B in lines
    for start in KEPT:
        line = next(g for g in given if g.startswith(start))
        print(f"  kept as extracted: {line}")
        assert line in lines
    print("  same subcircuit and ports, and the instances in their order")
    assert [l.split()[0] for l in lines if not l.startswith("*")] == \
        [".subckt", "X0", "X1", "X2", "X4", "X7", "Cw0", "Cw1", "Cw2", ".ends"]
    assert next(l for l in lines if l.startswith(".subckt")) == ".subckt demo in bias out mid vss"
    assert "8 extracted MOS instances in 5 PCells, 5 fingers merged into 2 instances" in result.stdout


def test_wrong_grouping_fails(klayout_python, tmp_path):
    print("flat_mixed.ext: C's finger and A's middle finger have changed places")
    result, output = run_merge(klayout_python, tmp_path, ext=case_text("flat_mixed.ext"))
    expect_failure(result, output, "its fingers have g in (X1) and bias (X2)")


def moved(ext, old, new):
    """flat.ext with the device at x = old (Magic's units) placed at x = new."""
    line = f"device msubckt sg13_lv_nmos {old} 0 {old + 1} 1 "
    assert line in ext
    return ext.replace(line, f"device msubckt sg13_lv_nmos {new} 0 {new + 1} 1 ")


def test_finger_in_other_pcell_fails(klayout_python, tmp_path):
    print("A's last finger placed on B's first gate: A has 2 fingers and B 3")
    result, output = run_merge(klayout_python, tmp_path, ext=moved(case_text("flat.ext"), 272, 836))
    expect_failure(result, output, "3 gates in the layout but 2 extracted fingers")


def test_source_drain_pairs_differ_fails(klayout_python, tmp_path):
    print("E (mid and vss) and B's first finger (mid and out) have changed places")
    ext = moved(moved(moved(case_text("flat.ext"), 1502, 5), 836, 1502), 5, 836)
    result, output = run_merge(klayout_python, tmp_path, ext=ext)
    expect_failure(result, output, "its fingers have source and drain")


def test_finger_in_no_pcell_fails(klayout_python, tmp_path):
    print("A drawn 0.5 um to the right, so that its first finger is outside every PCell")
    layout = json.loads(case_text("layout.json"))
    layout["instances"][0]["x"] = 0.5
    result, output = run_merge(klayout_python, tmp_path, layout=layout)
    expect_failure(result, output, "is in no PCell")


def test_finger_in_two_pcells_fails(klayout_python, tmp_path):
    print("the single-finger cell given a Metal1 box 2.5 um to its left, so that each copy's box holds its left neighbour's finger too")
    layout = json.loads(case_text("layout.json"))
    layout["cells"]["nmos$2"]["metal1"] = [[-2.5, 0, 0.81, 2.0]]
    result, output = run_merge(klayout_python, tmp_path, layout=layout)
    expect_failure(result, output, "is in 2 PCells")


def test_order_that_does_not_correspond_fails(klayout_python, tmp_path):
    print("flat.spice with X0 and X1's lines exchanged, so it no longer follows the netlist")
    lines = case_text("flat.spice").splitlines()
    first = next(i for i, l in enumerate(lines) if l.startswith("X0 "))
    lines[first], lines[first + 1] = "X0" + lines[first + 1][2:], "X1" + lines[first][2:]
    result, output = run_merge(klayout_python, tmp_path, spice="\n".join(lines) + "\n")
    expect_failure(result, output, "X0 has ad=0.65p against 0.35p")


def test_garbled_netlist_fails(klayout_python, tmp_path):
    print("garbled.spice: X3's w reads 2.u0")
    result, output = run_merge(klayout_python, tmp_path, netlist=case_text("garbled.spice"))
    expect_failure(result, output, "demo.spice:6: can't read the value '2.u0'")


GARBLES = [
    ("netlist", lambda t: t.replace(" ps=4.5u w=2u", " w=2u"), "X3 has no ps"),
    ("netlist", lambda t: t.replace("Cw1 mid in 2.5e-16", ".include extra.spice"), "can't read '.include extra.spice'"),
    ("netlist", lambda t: t.replace(" pre_layout=0 rfmode=1\nX6", " pre_layout=0 rfmode\nX6"), "a node after the parameters"),
    ("netlist", lambda t: t.replace(".ends demo\n", ""), "no complete .subckt"),
    ("ext", lambda t: t.replace("400 12000,520", "400 12000;520"), "can't read the terminal attributes"),
    ("ext", lambda t: t.replace("cap \"label2x\"", "kap \"label2x\""), "can't read 'kap"),
    ("ext", lambda t: t.replace("\"label3x\" 310", "\"label3x\" 3x10"), "can't read the cap line"),
    ("ext", lambda t: t.replace(" \"label1x\" 400 10000,500\n", " \"label1x\" 400\n"), "a terminal is cut short"),
    ("log", lambda t: t.replace("UNIT 0.004999999888241291\n", ""), "expected one UNIT line, found 0"),
    ("log", lambda t: t.replace("UNIT 0.004999999888241291", "UNIT 0.01"), "gives UNIT"),
]


@pytest.mark.parametrize("which, change, words", GARBLES)
def test_garbled_input_fails(klayout_python, tmp_path, which, change, words):
    name = {"netlist": "demo.spice", "ext": "flat.ext", "log": "extract.log"}[which]
    print(f"{name} changed so that it reads wrong; expect {words!r}")
    text = case_text(name)
    changed = change(text)
    assert changed != text
    result, output = run_merge(klayout_python, tmp_path, **{which: changed})
    expect_failure(result, output, words)


@pytest.mark.parametrize("missing", ["flat.ext", "flat.spice", "extract.log"])
def test_missing_input_fails(klayout_python, tmp_path, missing):
    print(f"no {missing} in the extraction folder")
    result, output = run_merge(klayout_python, tmp_path, drop=missing)
    expect_failure(result, output, f"can't read {tmp_path / 'extraction' / missing}")
