"""The out_stage bench takes a copy of the stage's rfd shunt and tuning capacitor off the
stage's admittance, so the copy must carry the sizes of Xrp and Xct in ip/lna_out.spice."""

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


@pytest.mark.parametrize("stage, copy", [("Xrp", "xrp_ref"), ("Xct", "xct_ref")])
def test_reference_copy_matches_the_stage(stage, copy):
    stage_text = (ROOT / "ip" / "lna_out.spice").read_text()
    bench_text = (ROOT / "benches" / "out_stage.sp").read_text()
    assert device_sizes(bench_text, copy) == device_sizes(stage_text, stage)


def test_a_changed_size_is_seen():
    # A copy with another length must differ from the stage's
    stage_text = (ROOT / "ip" / "lna_out.spice").read_text()
    sizes = device_sizes(stage_text, "Xrp")
    other = "xrp_ref rfd_ref vdd 0 " + " ".join(sizes).replace("l=", "l=1") + "\n"
    assert device_sizes(other, "xrp_ref") != sizes
