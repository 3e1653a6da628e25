# Model deck assembly

import math

import numpy as np
import pytest
from test_model import cascade

from lna import model, sample

PAIR = """* LNA output stage
.subckt lna_out rfd rfout vbn vdd vss
Xmn0 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmn1 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmp0 out gate_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 rfmode=1
Xrfb out fb vss rppd w=4u l=7.5u b=0
Xrdc out gate_p vss rppd w=0.5u l=96u b=0
Xmrn vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
.ends lna_out
"""

CORE = """.subckt lna_core rfg rfs rfd vb vbo vdd vss
X200 casc rfg rfs vss sg13_lv_nmos ad=4.56p w=24u l=0.13u ng=4 rfmode=1
X115 vbc vb vss vss sg13_lv_nmos ad=2.28p w=12u l=0.13u ng=2 pre_layout=0 rfmode=1
X34 vbc vdd vb vss sg13_lv_nmos w=12u l=0.13u ng=2 rfmode=1
.ends lna_core
"""


@pytest.fixture
def pair(monkeypatch, tmp_path):
    """The model's device list on the complementary output pair, with a schematic of it in a scratch ip/."""
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "lna_out.spice").write_text(PAIR)
    monkeypatch.setattr(sample, "ROOT", tmp_path)
    return {device.name: device for device in sample.DEVICES}


def test_lengths():
    assert sample.parse_length("12u") == pytest.approx(12e-6)
    assert sample.parse_length("1.14e-05") == pytest.approx(11.4e-6)
    assert sample.parse_length("130n") == pytest.approx(0.13e-6)
    with pytest.raises(RuntimeError):
        sample.parse_length("wide")


def test_input_replica_is_narrowed_alone():
    text = sample.narrower(CORE, "lna_core", sample.input_replica, "input replica")
    lines = text.splitlines()
    print("\n".join(lines))
    assert "X115 vbc vb vss vss sg13_lv_nmos ad=2.28p w=1.14e-05 l=0.13u ng=2 pre_layout=0 rfmode=1" in lines
    assert CORE.splitlines()[1] in lines and CORE.splitlines()[3] in lines


def test_missing_replica_fails():
    with pytest.raises(RuntimeError, match="input replica"):
        sample.narrower(CORE.replace("vbc vb vss", "vbx vb vss"), "lna_core", sample.input_replica, "input replica")


def test_output_replica_is_narrowed_alone(pair):
    print("the NMOS replica sets the pair's current, and the PMOS has none")
    assert sample.REPLICAS == ("Xmrn",)
    text = sample.narrower(PAIR, "lna_out", sample.output_replicas, "output replicas")
    assert "Xmrn vbn vbn vss vss sg13_lv_nmos w=3.8e-06 l=0.13u ng=2 rfmode=1" in text
    assert "Xmn0 out gate_n vss vss sg13_lv_nmos w=20u" in text
    assert "Xmp0 out gate_p vdd vdd sg13_lv_pmos w=40u" in text


def test_missing_output_replica_fails(pair):
    with pytest.raises(RuntimeError, match="Xmrn"):
        sample.narrower(PAIR.replace("Xmrn vbn", "Xbias vbn"), "lna_out", sample.output_replicas, "output replica Xmrn")


def test_pair_devices_take_their_own_supplies(pair):
    mn, mp = pair["mn"], pair["mp"]
    assert mn.nodes() == {"g": "xdut.xout.gate_n", "d": "xdut.xout.out", "s": None}
    assert mp.nodes() == {"g": "xdut.xout.gate_p", "d": "xdut.xout.out", "s": None}
    assert (mn.supply("s"), mn.bulk, mn.polarity) == ("vss", "vss", 1)
    assert (mp.supply("s"), mp.bulk, mp.polarity) == ("vdd", "vdd", -1)
    assert sample.terminal_nodes(mp) == {"g": "gate_p"}


def test_pair_sense_and_copies(pair):
    text = sample.sense_output_stage(PAIR)
    lines = text.splitlines()
    print(text)
    assert "Xmn0 out gate_n mn_source vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1" in lines
    assert "Xmn1 out gate_n mn_source vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1" in lines
    assert "Xmp0 out gate_p mp_source vdd sg13_lv_pmos w=40u l=0.13u ng=20 rfmode=1" in lines
    assert "Vsense_mn mn_source vss 0" in lines
    assert "Vsense_mp mp_source vdd 0" in lines
    assert "Xmrn vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1" in lines

    # The PMOS copy keeps its bulk on a supply of its own, the NMOS copy on ground
    copy = sample.copy_lines(pair["mp"])
    assert "Xc_mp_0 c_mp_d c_mp_g c_mp_s c_mp_b sg13_lv_pmos w=40u l=0.13u ng=20 rfmode=1 mm_ok=0" in copy
    assert "Vc_mp_b c_mp_b 0 1.2" in copy
    assert sum(line.startswith("Xc_mn_") for line in sample.copy_lines(pair["mn"])) == 2
    assert all(" c_mn_s 0 sg13_lv_nmos" in line for line in sample.copy_lines(pair["mn"]) if line.startswith("Xc_"))


def test_output_device_off_its_supply_fails(pair):
    with pytest.raises(RuntimeError, match="Xmp"):
        sample.sense_output_stage(PAIR.replace("Xmp0 out gate_p vdd vdd", "Xmp0 out gate_p vbn vdd"))


def test_evaluation_holds_devices_linear():
    print("two devices in cascade, each alone and each held linear")
    network, devices = cascade(lambda f: 50.0, lambda f: 50.0)
    evaluation = sample.Evaluation(devices, network)
    whole = evaluation.intermod("y").outputs["low"]
    first = evaluation.alone("first", "y").outputs["low"]
    second = evaluation.intermod("y", linear=["first"]).outputs["low"]
    assert second == pytest.approx(evaluation.alone("second", "y").outputs["low"])
    assert abs(whole - first - second) > 1e-3 * abs(whole)
    with pytest.raises(model.ModelError, match="no device"):
        evaluation.intermod("y", linear=["third"])


def test_internal_nodes_of_each_first_instance(pair):
    print("internal gate and bulk nodes of the extracted core and a complementary pair")
    cells = CORE.replace("X200 casc rfg rfs", "X141 rfs rfg casc") + \
        "X52 rfd vdd casc vss sg13_lv_nmos w=48u l=0.13u ng=8 rfmode=1\n" + PAIR
    cells = cells.replace(".ends lna_core\nX52 rfd vdd casc vss sg13_lv_nmos w=48u l=0.13u ng=8 rfmode=1\n",
                          "X52 rfd vdd casc vss sg13_lv_nmos w=48u l=0.13u ng=8 rfmode=1\n.ends lna_core\n")
    nodes = sample.internal_nodes(cells)
    print(nodes)
    assert nodes["m1"] == {"g": "n.xdut.xcore.x141.nsg13_lv_nmos#gp", "b": "n.xdut.xcore.x141.nsg13_lv_nmos#bp"}
    assert nodes["m2"]["g"] == "n.xdut.xcore.x52.nsg13_lv_nmos#gp"
    assert nodes["mn"]["b"] == "n.xdut.xout.xmn0.nsg13_lv_nmos#bp"
    assert nodes["mp"]["g"] == "n.xdut.xout.xmp0.nsg13_lv_pmos#gp"


def test_core_device_missing_from_the_netlist_fails(pair):
    with pytest.raises(RuntimeError, match="no instance of m2"):
        sample.internal_nodes(CORE + PAIR)


class CopySession:
    """Stands in for ngspice on the copies: each copy's capacitances follow its own source voltages."""

    def __init__(self, garble=None):
        self.voltages = {}
        self.drives = {}
        self.garble = garble

    @staticmethod
    def capacitance(prefix, voltages, charge, terminal):
        vg, vd, vs = voltages
        scale = 1e-15 * (1 + len(prefix) + 3 * charge + terminal)
        return scale * (1 + 2 * vg - vd + 0.5 * vs + vg * vd + 3 * vs ** 2)

    def run(self, commands):
        lines = []
        for command in commands:
            words = command.split()
            if words[0] == "alter":
                name, value = words[1].lower(), float(words[3])
                if name.endswith("[acmag]"):
                    self.drives[name[1:-len("[acmag]")]] = value
                else:
                    self.voltages[name] = value
            elif words[0] == "print":
                lines += self.prints(words[1:])
        if self.garble == "missing":
            lines.pop(7)
        elif self.garble == "order":
            lines[0], lines[1] = lines[1], lines[0]
        elif self.garble == "nan":
            lines[4] = lines[4].split(",")[0] + ",nan"
        return "\n".join(lines) + "\n"

    def prints(self, vectors):
        omega = 2 * math.pi * sample.CHARGE_FREQUENCY
        lines = []
        for vector in vectors:
            source = vector[2:-1]
            prefix, charge_name = source[1:].rsplit("_", 1)
            charge = model.TERMINALS.index(charge_name)
            names = [f"v{prefix}_{terminal}" for terminal in model.TERMINALS]
            voltages = [self.voltages[name] for name in names]
            current = sum(self.capacitance(prefix, voltages, charge, terminal) * self.drives.get(name, 0)
                          for terminal, name in enumerate(names))
            lines.append(f"{vector} = 0.000000e+00,{-omega * current:.9e}")
        return lines


def copy_sample(session):
    """A Sample on a stub session, with the copies already the current circuit."""
    stub = sample.Sample.__new__(sample.Sample)
    stub.session = session
    stub.circuit = sample.COPIES_TITLE
    stub.main = sample.MAIN_TITLE
    stub.internal = {}
    return stub


CENTRES = {"m1": ((0.62, 0.55, 0.03), 0.0), "mn": ((0.48, 0.66, 0.0), 0.0), "mp": ((0.71, 0.65, 1.2), 1.2)}


def test_batched_capacitances_equal_each_copy_alone(pair):
    print("capacitance grids of three copies in the same .ac runs and of each copy alone")
    centres = {pair[name]: centre for name, centre in CENTRES.items()}
    batched = copy_sample(CopySession()).capacitances(centres, "batched")
    for device, centre in centres.items():
        grid, alone = copy_sample(CopySession()).capacitances({device: centre}, "alone")[device]
        assert np.array_equal(batched[device][0], grid)
        assert len(grid) == 5 * 3 * 3
        for key, values in alone.items():
            assert np.array_equal(batched[device][1][key], values), (device.name, key)

        # Each value is the stub's own capacitance at that grid point
        prefix = f"c_{device.name}"
        for (charge, terminal), values in alone.items():
            expected = [CopySession.capacitance(prefix, point, charge, terminal) for point in grid]
            assert values == pytest.approx(expected, rel=1e-8)


@pytest.mark.parametrize("garble", ["missing", "order", "nan"])
def test_garbled_copy_prints_fail(pair, garble):
    print(f"a batched capacitance print with a {garble} value")
    centres = {pair[name]: centre for name, centre in CENTRES.items()}
    with pytest.raises(RuntimeError, match="copy current"):
        copy_sample(CopySession(garble)).capacitances(centres, "garbled")


def test_one_sweep_holds_every_product():
    frequencies = sample.product_frequencies()
    assert set(frequencies) == {(1, 0), (0, 1), (2, -1), (-1, 2), (2, 0), (0, 2), (-1, 1)}
    analysis, indices = sample.product_sweep(frequencies)
    print(analysis)
    words = analysis.split()
    points, low, high = int(words[2]), float(words[3]), float(words[4])
    step = (high - low) / (points - 1)
    assert (points, low, high) == (491, 40e6, 4.94e9)
    for key, index in indices.items():
        assert low + index * step == pytest.approx(frequencies[key], abs=1.0), key


def test_tones_without_a_common_step_fail():
    with pytest.raises(RuntimeError, match="points"):
        sample.product_sweep({(1, 0): 2.43e9, (0, 1): 2.470000001e9, (-1, 1): 40.000001e6})


class NetworkSession:
    """Stands in for ngspice on the whole macro: each node's response names its node, source and frequency."""

    def __init__(self):
        self.drives = {}
        self.sweeps = []

    @staticmethod
    def response(node, parameter, frequency):
        return complex(len(node) + frequency / 1e9, sum(map(ord, parameter)) % 97)

    def run(self, commands):
        for command in commands:
            words = command.split()
            self.drives[words[1]] = float(words[3])
        return ""

    def table(self, analysis, vectors, name):
        words = analysis.split()
        points, low, high = int(words[2]), float(words[3]), float(words[4])
        self.sweeps.append(analysis)
        scale = np.linspace(low, high, points)
        (parameter,) = [name for name, value in self.drives.items() if value == 1]
        columns = {vector: np.array([self.response(vector[2:-1], parameter, f) for f in scale]) for vector in vectors}
        columns["scale"] = scale
        return columns


def test_network_reads_each_product_from_one_sweep(pair):
    print("transfer impedances of every source from one .ac each")
    session = NetworkSession()
    stub = copy_sample(session)
    stub.circuit = sample.MAIN_TITLE
    network = stub.network("stub")

    # One sweep for the input, each device's channel and each carried gate charge
    sources = ["input"] + [device.name for device in sample.DEVICES] + \
        [f"{device.name}.g" for device in sample.DEVICES if sample.terminal_nodes(device)]
    assert len(session.sweeps) == len(sources)
    parameters = {"input": "@vsrc[acmag]", "m1": "@i.xdut.xcore.iinj_m1[acmag]",
                  "mn.g": "@i.xdut.xout.iinj_mn_g[acmag]"}
    for source, parameter in parameters.items():
        for key in [(1, 0), (0, 1), (2, -1), (-1, 2), (2, 0), (0, 2), (-1, 1)]:
            expected = NetworkSession.response("rfout", parameter, model.frequency(key))
            assert network("rfout", source, key) == pytest.approx(expected, rel=1e-12), (source, key)
        assert network("xdut.rfd", source, (1, -1)) == pytest.approx(
            np.conj(NetworkSession.response("xdut.rfd", parameter, 40e6)), rel=1e-12)
