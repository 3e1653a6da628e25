# Latch-up reach: layout/latchup.py on the drawn core and on made-up shapes

import os
import re
import shutil
import subprocess

import pytest

CHECK = "layout/latchup.py"
SCRIPT = "layout/lna_core.py"
FAULT = "tests/faults/latchup_one_column.patch"

# One substrate tie, a long N+Activ strip beside it, and shapes in an NWell that the rule leaves out
MADE_UP = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("demo")
def box(pair, x0, y0, x1, y1):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x0, y0, x1, y1))
box((1, 0), 0.0, 0.0, 0.6, 0.6)
box((14, 0), -0.03, -0.03, 0.63, 0.63)
box((1, 0), 2.0, 0.0, 3.0, 50.0)
if "--nwell" in sys.argv:
    box((31, 0), 10.0, 0.0, 20.0, 60.0)
    box((1, 0), 12.0, 30.0, 13.0, 55.0)
    box((1, 0), 15.0, 30.0, 16.0, 31.0)
    box((14, 0), 14.9, 29.9, 16.1, 31.1)
if "--no-tie" in sys.argv:
    cell.shapes(layout.layer(14, 0)).clear()
layout.write(sys.argv[1])
"""


def draw_core(script, gds):
    """Draw the core with the given layout script, from the project's root."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    environment = dict(os.environ, LNA_CORE_GDS=str(gds),
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "the layout script failed"


def run_check(python, gds, *options):
    result = subprocess.run([python, CHECK, str(gds), *options], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def far_parts(text):
    return [(float(x), float(y), float(w), float(h))
            for x, y, w, h in re.findall(r"at \(([-0-9.]+), ([-0-9.]+)\), ([0-9.]+) x ([0-9.]+) um", text)]


def test_drawn_core_within_reach(klayout_python, tmp_path):
    gds = tmp_path / "lna_core.gds"
    draw_core(SCRIPT, gds)
    result = run_check(klayout_python, gds)
    print("  expect every part of N+Activ within 20 um of a substrate tie")
    assert result.returncode == 0
    assert "every part of N+Activ lies within 20 um" in result.stdout


def test_core_with_one_column_fails(klayout_python, tmp_path):
    copy = tmp_path / "layout" / "lna_core.py"
    copy.parent.mkdir()
    shutil.copy(SCRIPT, copy)
    with open(FAULT) as patch:
        applied = subprocess.run(["git", "apply", "-"], stdin=patch, cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, f"the fault patch does not apply: {applied.stderr}"
    gds = tmp_path / "lna_core.gds"
    draw_core(copy, gds)
    result = run_check(klayout_python, gds)
    parts = far_parts(result.stdout)
    print(f"  expect parts of the self-cascode fingers right of x = 20 um, found {len(parts)}")
    assert result.returncode == 1
    assert parts
    assert all(x > 20.0 and 45.0 < y < 85.0 for x, y, _, _ in parts)


def test_made_up_strip_flags_its_far_end(klayout_python, tmp_path):
    gds = tmp_path / "demo.gds"
    subprocess.run([klayout_python, "-c", MADE_UP, str(gds), "--nwell"], check=True)
    result = run_check(klayout_python, gds)
    parts = far_parts(result.stdout)
    print(f"  expect only the strip's far end, from about 20 um up to 50 um: {parts}")
    assert result.returncode == 1
    assert len(parts) == 1
    x, y, width, height = parts[0]
    assert width == pytest.approx(1.0)
    assert y + height / 2 == pytest.approx(50.0)
    assert 29.0 < height < 30.5


def test_made_up_strip_within_a_longer_reach(klayout_python, tmp_path):
    gds = tmp_path / "demo.gds"
    subprocess.run([klayout_python, "-c", MADE_UP, str(gds)], check=True)
    result = run_check(klayout_python, gds, "--reach", "52")
    print("  expect the whole strip within a reach of 52 um")
    assert result.returncode == 0


def test_no_tie_fails(klayout_python, tmp_path):
    gds = tmp_path / "demo.gds"
    subprocess.run([klayout_python, "-c", MADE_UP, str(gds), "--no-tie"], check=True)
    result = run_check(klayout_python, gds)
    print("  expect a failure for N+Activ without any substrate tie")
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


def test_unreadable_layout_fails(klayout_python, tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_text("not a layout\n")
    result = run_check(klayout_python, gds)
    print("  expect exit 2 for a file that is no layout")
    assert result.returncode == 2
