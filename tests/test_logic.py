# Control logic bench tests

import pytest

from benches import logic

GOOD_OUTPUT = "vectors = 64\nfailures = 0\nreset_cases = 5\nunknown_outputs = 0\n"


@pytest.fixture(scope="module")
def kit():
    files = logic.kit_cells()
    return {name: path.read_text() for name, path in files.items()} | {"paths": files}


@pytest.fixture(scope="module")
def spice():
    return logic.SPICE.read_text()


def transcribe(text, kit):
    return logic.transcribe(text, kit["spice"], kit["verilog"])


def test_transcription_keeps_instances_and_nets(spice, kit):
    verilog = transcribe(spice, kit)
    instances = [line for line in verilog.splitlines() if line.startswith("  sg13g2_")]
    assert len(instances) == 8
    assert "module lna_ctrl (en, trim, dac_bn, pd, pdb);" in verilog
    assert "  input [4:0] trim;" in verilog
    assert "  output [4:0] dac_bn;" in verilog
    assert "  wire en_n;" in verilog
    assert "  sg13g2_inv_2 xinv_pd (.Y(pd), .A(pdb));" in verilog
    assert "  sg13g2_nand2_1 xnand3 (.Y(dac_bn[3]), .A(trim[3]), .B(pdb));" in verilog
    assert "vdd" not in verilog.split("\n", 1)[1]


@pytest.mark.parametrize("old, new, complaint", [
    ("vdd vss sg13g2_nand2_1 $ bit 2", "vdd vss sg13g2_nand2_9 $ bit 2", "no subcircuit sg13g2_nand2_9"),
    ("xinv_pd pd pdb vdd vss", "xinv_pd pd pdb vss vdd", "xinv_pd connects VDD to vss"),
    ("xnand1 dac_bn1 trim1", "xnand1 dac_bn0 trim1", "net dac_bn0 has two drivers"),
    ("xnand4 dac_bn4 trim4 pdb vdd", "xnand4 dac_bn4 trim4 vdd", "xnand4 has 4 nodes"),
    ("xinv_en en_n en vdd", "xinv_en en_x en vdd", "internal nets en_n have no driver"),
    (".subckt lna_ctrl", ".subckt lna_ctrl_old", "no subcircuit lna_ctrl"),
    ("xnand0 dac_bn0", "rnand0 dac_bn0", "rnand0 is not a cell instance"),
])
def test_garbled_spice_fails(spice, kit, old, new, complaint):
    assert old in spice
    with pytest.raises(logic.LogicError, match=complaint):
        transcribe(spice.replace(old, new, 1), kit)


def test_testbench_counts():
    result = logic.parse_testbench("mismatch ...\n" + GOOD_OUTPUT.replace("failures = 0", "failures = 3"), "rtl")
    assert (result.vectors, result.failures, result.reset_cases, result.unknown_outputs) == (64, 3, 5, 0)


@pytest.mark.parametrize("old, new, complaint", [
    ("vectors = 64", "vectors = 0", "0 vectors ran"),
    ("vectors = 64\n", "", "printed vectors 0 times"),
    ("failures = 0", "failures = x", "not a count"),
    ("unknown_outputs = 0", "unknown_outputs = -1", "not a count"),
    ("reset_cases = 5", "reset_cases = 4", "4 reset cases ran"),
    ("failures = 0\n", "failures = 0\nfailures = 0\n", "printed failures 2 times"),
])
def test_garbled_testbench_output_fails(old, new, complaint):
    with pytest.raises(logic.LogicError, match=complaint):
        logic.parse_testbench(GOOD_OUTPUT.replace(old, new), "rtl")


def test_rtl_and_spice_views_pass(tmp_path, spice, kit):
    transcription = tmp_path / "lna_ctrl_spice.v"
    transcription.write_text(transcribe(spice, kit))
    models = [kit["paths"]["verilog"], kit["paths"]["udp"]]
    assert logic.simulate("rtl", [logic.RTL], tmp_path).failures == 0
    result = logic.simulate("spice", [transcription, *models], tmp_path)
    assert (result.failures, result.unknown_outputs) == (0, 0)


def test_polarity_slip_in_the_spice_is_caught(tmp_path, spice, kit):
    # Gate the trim bits with en_n in place of pdb
    slipped = spice.replace("pdb vdd vss sg13g2_nand2_1", "en_n vdd vss sg13g2_nand2_1")
    assert slipped.count("en_n vdd vss sg13g2_nand2_1") == 5
    transcription = tmp_path / "lna_ctrl_spice.v"
    transcription.write_text(transcribe(slipped, kit))
    result = logic.simulate("spice", [transcription, kit["paths"]["verilog"], kit["paths"]["udp"]], tmp_path)
    # Every nonzero code fails enabled and powered down, and every reset case
    assert result.failures == 2 * 31 + 5
    assert result.unknown_outputs == 3 * 5 + 2 * 3


def test_simulation_that_cannot_run_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module lna_ctrl (input en;\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate("broken", [broken], tmp_path)
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.simulate("missing", [tmp_path / "1_2_yosys.v"], tmp_path)
