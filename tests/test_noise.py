# Noise shares post script

import pytest

from lna import noise

CASES = noise.Path(__file__).resolve().parent / "cases"
M1 = "n.xdut.xcore.xm1.nsg13_lv_nmos"
RP = "n.xdut.xout.xrp.nr1"
LD = "r.xdut.xld.r1"


def copy_case(folder, code, drop=(), zero=()):
    """Copy the known case as one code's file, less the lines named in drop, with those in zero at 0."""
    lines = []
    for line in (CASES / "noise_shares.txt").read_text().splitlines():
        name = line.split(" = ")[0]
        if name in drop:
            continue
        if name in zero:
            line = f"{name} = 0.0000000000e+00"
        lines.append(line)
    path = folder / f"noise_code{code}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def copy_listing(folder, text=None):
    path = folder / noise.LISTING_FILE
    path.write_text((CASES / "noise_listing.txt").read_text() if text is None else text)
    return path


def figure(lines, name):
    found = [line for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0].split("=")[1])


def test_shares_of_known_case():
    print("checking the shares of a 3:4 noise pair against 0.36 and 0.64")
    excess, by_source = noise.shares(noise.read_print(CASES / "noise_shares.txt"))
    assert excess == pytest.approx(1.0)
    assert by_source["xcore_xm1"] == pytest.approx(0.36, rel=1e-5)
    assert by_source["xout_xrp"] == pytest.approx(0.64, rel=1e-5)
    assert by_source["xld"] == pytest.approx(4e-6, rel=1e-3)
    assert by_source["bench_ren"] == 0


def test_small_sources_are_summed(tmp_path):
    print("checking that a source under the print threshold goes into f_rest")
    copy_case(tmp_path, 0)
    copy_listing(tmp_path)
    lines = noise.report(tmp_path)
    assert not any(line.startswith("f_xld_code0") for line in lines)
    assert figure(lines, "f_rest_code0") == pytest.approx(4e-6, rel=1e-3)


def test_listing_kinds():
    print("checking that the listing gives one RF transistor, one other transistor and two macro resistors")
    devices = {device.name: device for device in noise.read_listing(CASES / "noise_listing.txt")}
    assert devices[M1].is_rf
    assert devices["n.xdut.xbias.xmpd.nsg13_lv_nmos"].kind == "transistor"
    assert not devices["n.xdut.xbias.xmpd.nsg13_lv_nmos"].is_rf
    assert devices[RP].kind == "resistor" and devices[RP].model_type == "r3_cmc"
    assert devices[LD].kind == "resistor" and devices[LD].in_macro
    assert not devices["rsrc"].in_macro


def test_every_source_present(tmp_path):
    print("checking that a case with every noise term counts no missing source")
    copy_case(tmp_path, 0)
    copy_listing(tmp_path)
    lines = noise.report(tmp_path)
    assert figure(lines, "missing_sources_code0") == 0
    assert figure(lines, "missing_sources") == 0
    assert figure(lines, "rf_transistors") == 1
    assert figure(lines, "macro_resistors") == 2


@pytest.mark.parametrize("drop, zero, name", [
    ((f"onoise_{RP}_body thermal noise",), (), RP),
    ((f"onoise_{LD}_thermal",), (), LD),
    ((), (f"onoise_{M1}_rbulk",), M1),
    ((), (f"onoise_{M1}_rwell",), M1),
    ((f"onoise_{M1}_rgate",), (), M1),
])
def test_missing_term_is_counted(tmp_path, drop, zero, name):
    print(f"checking that {name} is counted without {drop or zero}")
    copy_case(tmp_path, 0, drop=drop, zero=zero)
    copy_listing(tmp_path)
    assert figure(noise.report(tmp_path), "missing_sources") == 1
    missing = noise.missing_sources(noise.read_listing(tmp_path / noise.LISTING_FILE),
                                    noise.read_print(tmp_path / "noise_code0.txt"))
    assert list(missing) == [name]


def test_device_that_prints_nothing_is_counted(tmp_path):
    print("checking that an RF transistor and a resistor with no noise lines are both counted")
    text = (CASES / "noise_shares.txt").read_text()
    lines = [line for line in text.splitlines() if M1 not in line and LD not in line]
    (tmp_path / "noise_code0.txt").write_text("\n".join(lines) + "\n")
    copy_listing(tmp_path)
    missing = noise.missing_sources(noise.read_listing(tmp_path / noise.LISTING_FILE),
                                    noise.read_print(tmp_path / "noise_code0.txt"))
    assert sorted(missing) == [M1, LD]


def test_rf_by_net_not_by_model(tmp_path):
    print("checking that M1 on its plain model, with no bulk terms, is still an RF transistor that is counted")
    text = (CASES / "noise_listing.txt").read_text()
    text = text.replace("xdut.rfs 0 xdut.xcore.xm1:sg13g2_lv_nmos_psp_rf", "xdut.rfs 0 xdut.xbias.xmpd:sg13g2_lv_nmos_psp")
    copy_listing(tmp_path, text)
    copy_case(tmp_path, 0, zero=(f"onoise_{M1}_rbulk", f"onoise_{M1}_rwell"))
    devices = {device.name: device for device in noise.read_listing(tmp_path / noise.LISTING_FILE)}
    assert devices[M1].model_type == "psp103va" and devices[M1].is_rf
    assert figure(noise.report(tmp_path), "missing_sources") == 1


def test_bench_and_non_rf_devices_are_not_counted(tmp_path):
    print("checking that the noiseless source resistor and the pull-down without bulk terms are not counted")
    copy_case(tmp_path, 0, drop=("onoise_ren", "onoise_ren_thermal"))
    copy_listing(tmp_path)
    assert figure(noise.report(tmp_path), "missing_sources") == 0


@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_worst_count_over_codes(tmp_path, order):
    print(f"checking the worst count with the missing term at code {order[1]}")
    copy_case(tmp_path, order[0])
    copy_case(tmp_path, order[1], zero=(f"onoise_{M1}_rbulk",))
    copy_listing(tmp_path)
    lines = noise.report(tmp_path)
    assert figure(lines, f"missing_sources_code{order[0]}") == 0
    assert figure(lines, f"missing_sources_code{order[1]}") == 1
    assert lines[-1] == "missing_sources = 1"


def test_missing_listing_fails(tmp_path):
    print("checking that a folder with noise files and no device listing fails")
    copy_case(tmp_path, 0)
    with pytest.raises(FileNotFoundError):
        noise.report(tmp_path)
    assert noise.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("change", ["garbled line", "cut short", "undefined model", "unknown model type",
                                    "no rf transistor", "no resistor", "empty"])
def test_bad_listing_fails(tmp_path, change):
    print(f"checking that a listing is refused: {change}")
    text = (CASES / "noise_listing.txt").read_text()
    if change == "garbled line":
        text = text.replace("    14 : r.xdut.xld.r1", "r.xdut.xld.r1")
    elif change == "cut short":
        text = text.split("    15 :")[0]
    elif change == "undefined model":
        text = text.replace("     5 : .model xdut.xout.xrp:res_rppd r3_cmc", "     5 : .model xdut.xout.xrq:res_rppd r3_cmc")
    elif change == "unknown model type":
        text = text.replace(".model xdut.xout.xrp:res_rppd r3_cmc", ".model xdut.xout.xrp:res_rppd nokit_res")
    elif change == "no rf transistor":
        text = text.replace("xdut.xcore.casc xdut.rfg xdut.rfs", "xdut.xcore.net1 xdut.xcore.net2 xdut.xcore.net3")
    elif change == "no resistor":
        text = "\n".join(line for line in text.splitlines() if " r.xdut" not in line and " n.xdut.xout.xrp" not in line)
    else:
        text = ""
    copy_case(tmp_path, 0)
    copy_listing(tmp_path, text)
    with pytest.raises(noise.NoiseError):
        noise.report(tmp_path)
    assert noise.main([str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    print("checking that a garbled line is refused")
    path = copy_case(tmp_path, 0)
    path.write_text(path.read_text() + "onoise_n.xdut.xm3 = nan(ind)\n")
    with pytest.raises(noise.NoiseError):
        noise.read_print(path)


def test_missing_excess_fails(tmp_path):
    print("checking that a file with no excess is refused")
    path = copy_case(tmp_path, 0, drop=("excess",))
    with pytest.raises(noise.NoiseError):
        noise.shares(noise.read_print(path))


def test_missing_files_fail(tmp_path):
    print("checking that a folder with no noise files fails")
    assert noise.main([str(tmp_path)]) == 1
    with pytest.raises(FileNotFoundError):
        noise.read_print(tmp_path / "noise_code0.txt")
