"""The out_stage bench takes copies of the stage's feedback branch and output block off the
stage's admittances, and rfd's coil from the top level, so each copy must carry the sizes
that ip/lna_out.spice and ip/lna.spice give."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = ("rppd", "cap_cmim")


def device_sizes(text, name):
    """Model and parameters of the instance called name, without its nodes or comment."""
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == name.lower():
            start = next(index for index, word in enumerate(words) if word in MODELS)
            return words[start:]
    raise AssertionError(f"no instance {name}")


@pytest.mark.parametrize("stage, copy", [("Xrfb", "xrfb_ref"), ("Xcfb", "xcfb_ref"), ("Xcb", "xcb_ref")])
def test_reference_copy_matches_the_stage(stage, copy):
    print(f"bench copy {copy} against {stage} in lna_out")
    stage_text = (ROOT / "ip" / "lna_out.spice").read_text()
    bench_text = (ROOT / "benches" / "out_stage.sp").read_text()
    assert device_sizes(bench_text, copy) == device_sizes(stage_text, stage)


def test_a_changed_size_is_seen():
    print("a copy with another length differs from the stage's")
    stage_text = (ROOT / "ip" / "lna_out.spice").read_text()
    sizes = device_sizes(stage_text, "Xrfb")
    other = "xrfb_ref fb_out fb_mid 0 " + " ".join(sizes).replace("l=", "l=1") + "\n"
    assert device_sizes(other, "xrfb_ref") != sizes


def test_load_coil_matches_the_top_level():
    print("the bench's Ld against Xld in the top level")
    top = (ROOT / "ip" / "lna.spice").read_text()
    bench = (ROOT / "benches" / "out_stage.sp").read_text()
    inductance = re.search(r"^Xld\s+rfd\s+vdd\s+lna_coil\s+l=([\d.]+)n\s+q=(\d+)", top, flags=re.M)
    assert inductance, "ip/lna.spice has no Xld line"
    henry, quality = f"{inductance.group(1)}e-9", inductance.group(2)
    assert f"let y_ld = 1/(omega*{henry}/{quality} + j(omega*{henry}))" in bench


def test_startup_bench_sums_every_nmos():
    print("the startup bench's stage current covers every NMOS PCell of lna_out")
    stage = (ROOT / "ip" / "lna_out.spice").read_text()
    bench = (ROOT / "benches" / "startup.sp").read_text()
    instances = sorted(int(number) for number in re.findall(r"^Xmn(\d+)\s", stage, flags=re.M))
    assert instances == list(range(len(instances))) and instances
    summed = re.search(r"let pair_ma = \(([^)]*)\)\*1e3", bench)
    assert summed, "the startup bench has no pair_ma sum"
    assert summed.group(1).replace(" ", "").split("+") == [f"imn{number}" for number in instances]
    for number in instances:
        assert f"@n.xdut.xout.xmn{number}.nsg13_lv_nmos[ids]" in bench
