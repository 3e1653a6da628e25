# Stability post script

import numpy as np
import pytest
import skrf

from lna import sparam

FREQUENCY = np.linspace(0.1e9, 10e9, 11)


def network(s11, s12, s21, s22, name):
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50, name=name)


def write_wrdata(path, s11, s12, s21, s22):
    columns = []
    for value in (s11, s12, s21, s22):
        value = np.broadcast_to(np.asarray(value, dtype=complex), FREQUENCY.shape)
        columns += [FREQUENCY, value.real, value.imag]
    np.savetxt(path, np.column_stack(columns))


def test_matched_attenuator_gives_inverse_square():
    print("checking mu of a matched 6 dB attenuator")
    mu = sparam.mu_factor(network(0, 0.5, 0.5, 0, "pad").s)
    assert mu == pytest.approx(4.0, rel=1e-9)


def test_unstable_two_port_reads_below_one():
    print("checking mu of a two-port with loop gain 2")
    mu = sparam.mu_factor(network(0, 0.2, 10, 0, "unstable").s)
    assert mu == pytest.approx(0.5, rel=1e-9)


def test_reflection_lowers_mu():
    print("checking mu with a reflecting input against the closed form")
    s11, s12, s21, s22 = 0.6, 0.05, 2.0, 0.3
    delta = s11 * s22 - s12 * s21
    expected = (1 - s11**2) / (abs(s22 - delta * s11) + abs(s12 * s21))
    assert sparam.mu_factor(network(s11, s12, s21, s22, "reflect").s) == pytest.approx(expected)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_found_in_either_order(order):
    print(f"checking the worst network in order {order}")
    pair = [network(0, 0.5, 0.5, 0, "stable"), network(0, 0.2, 10, 0, "unstable")]
    mu, name, _ = sparam.worst_mu([pair[i] for i in order])
    assert (mu, name) == (pytest.approx(0.5), "unstable")


def test_wrdata_round_trip(tmp_path):
    print("checking a wrdata file with unequal S12 and S21")
    path = tmp_path / "sparam_code0.txt"
    write_wrdata(path, 0.1, 0.02 + 0.01j, 3.0 - 1.0j, 0.2j)
    net = sparam.read_wrdata(path)
    assert net.s[0, 0, 1] == pytest.approx(0.02 + 0.01j)
    assert net.s[0, 1, 0] == pytest.approx(3.0 - 1.0j)
    assert net.s[0, 1, 1] == pytest.approx(0.2j)


def test_command_writes_touchstone(tmp_path, capsys):
    print("checking the command's figure and Touchstone output")
    write_wrdata(tmp_path / "sparam_code0.txt", 0, 0.5, 0.5, 0)
    write_wrdata(tmp_path / "sparam_code31.txt", 0, 0.2, 10, 0)
    sparam.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "mu_min = 0.5" in out
    assert (tmp_path / "sparam_code31.s2p").exists()


def test_missing_input_fails(tmp_path):
    print("checking an empty folder and a missing file")
    with pytest.raises(SystemExit):
        sparam.main([str(tmp_path)])
    with pytest.raises(OSError):
        sparam.read_wrdata(tmp_path / "absent.txt")


def test_garbled_input_fails(tmp_path):
    print("checking garbled files")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((5, 9)))
    with pytest.raises(ValueError):
        sparam.read_wrdata(short)
    nan = tmp_path / "nan.txt"
    write_wrdata(nan, np.nan, 0.5, 0.5, 0)
    with pytest.raises(ValueError):
        sparam.read_wrdata(nan)
    with pytest.raises(ValueError):
        sparam.mu_factor(np.ones((3, 2)))
