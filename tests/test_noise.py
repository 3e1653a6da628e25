# Noise shares post script

import shutil

import pytest

from lna import noise

CASES = noise.Path(__file__).resolve().parent / "cases"


def copy_case(folder, code, scale=1.0):
    """Copy the known case as one code's file, with the output noise scaled."""
    text = (CASES / "noise_shares.txt").read_text()
    if scale != 1.0:
        text = text.replace("onoise_spectrum = 5.0000010000e-10",
                            f"onoise_spectrum = {5.0000010000e-10 * scale:.10e}")
    path = folder / f"noise_code{code}.txt"
    path.write_text(text)
    return path


def test_shares_of_known_case():
    print("checking the shares of a 3:4 noise pair against 0.36 and 0.64")
    excess, by_source, unassigned = noise.shares(noise.read_print(CASES / "noise_shares.txt"))
    assert excess == pytest.approx(1.0)
    assert by_source["xcore_xm1"] == pytest.approx(0.36, rel=1e-5)
    assert by_source["xout_xrp"] == pytest.approx(0.64, rel=1e-5)
    assert by_source["xld"] == pytest.approx(4e-6, rel=1e-3)
    assert by_source["bench_ren"] == 0
    assert abs(unassigned) < 1e-5


def test_missing_source_shows_as_unassigned(tmp_path):
    print("checking that output noise with no source reads as unassigned")
    path = copy_case(tmp_path, 0, scale=5 ** 0.5 / 2)
    _, _, unassigned = noise.shares(noise.read_print(path))
    assert unassigned == pytest.approx(0.2, rel=1e-4)


@pytest.mark.parametrize("scales", [(1.0, 5 ** 0.5 / 2), (5 ** 0.5 / 2, 1.0)])
def test_worst_unassigned_in_either_order(tmp_path, scales):
    print(f"checking the worst unassigned share with scales {scales}")
    for code, scale in zip((0, 31), scales):
        copy_case(tmp_path, code, scale)
    lines = noise.report(tmp_path)
    assert lines[-1].startswith("unassigned_share = ")
    assert float(lines[-1].split("=")[1]) == pytest.approx(0.2, rel=1e-4)


def test_small_sources_are_summed(tmp_path):
    print("checking that a source under the print threshold goes into f_rest")
    copy_case(tmp_path, 0)
    lines = noise.report(tmp_path)
    assert not any(line.startswith("f_xld_code0") for line in lines)
    rest = [line for line in lines if line.startswith("f_rest_code0")]
    assert float(rest[0].split("=")[1]) == pytest.approx(4e-6, rel=1e-3)


def test_garbled_line_fails(tmp_path):
    print("checking that a garbled line is refused")
    path = copy_case(tmp_path, 0)
    path.write_text(path.read_text() + "onoise_n.xdut.xm3 = nan(ind)\n")
    with pytest.raises(noise.NoiseError):
        noise.read_print(path)


def test_missing_excess_fails(tmp_path):
    print("checking that a file with no excess is refused")
    path = copy_case(tmp_path, 0)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("excess")))
    with pytest.raises(noise.NoiseError):
        noise.shares(noise.read_print(path))


def test_missing_files_fail(tmp_path):
    print("checking that a folder with no noise files fails")
    assert noise.main([str(tmp_path)]) == 1
    with pytest.raises(FileNotFoundError):
        noise.read_print(tmp_path / "noise_code0.txt")
