# Volterra model and Taylor fits

import cmath
import math
from itertools import product

import numpy as np
import pytest

from lna import model

A = model.AMPLITUDE
F1, F2 = model.F1, model.F2

# Stage coefficients, first stage a transconductance into node a, second from a to y
G = (0.04, 0.9, -3.0)
H = (0.03, -0.5, 2.0)


def impedance(f, resistance, capacitance):
    """A parallel RC, complex at positive and negative frequencies alike."""
    return resistance / (1 + 2j * math.pi * f * resistance * capacitance)


def cascade(load_a, load_y):
    """Network and devices of two polynomial stages, x -> a -> y, each loaded by its own impedance."""
    keys = [(1, 0), (0, 1), (2, -1), (-1, 2), (2, 0), (0, 2), (-1, 1)]
    z = {}
    for key in keys:
        f = model.frequency(key)
        za, zy = -load_a(f), -load_y(f)
        z.setdefault(("x", "input"), {})[key] = 1.0
        z.setdefault(("a", "input"), {})[key] = za * G[0]
        z.setdefault(("y", "input"), {})[key] = zy * H[0] * za * G[0]
        z.setdefault(("a", "first"), {})[key] = za
        z.setdefault(("y", "first"), {})[key] = zy * H[0] * za
        z.setdefault(("y", "second"), {})[key] = zy
        for node in ("x", "a"):
            z.setdefault((node, "second"), {})[key] = 0.0
        z.setdefault(("x", "first"), {})[key] = 0.0
    devices = [
        model.Device("first", {"g": "x", "d": None, "s": None},
                     {(1, 0, 0): G[0], (2, 0, 0): G[1], (3, 0, 0): G[2]}),
        model.Device("second", {"g": "a", "d": None, "s": None},
                     {(1, 0, 0): H[0], (2, 0, 0): H[1], (3, 0, 0): H[2]}),
    ]
    return model.Network(z), devices


def hand_product(load_a, load_y, fa, fb):
    """One-sided output phasor of the 2fa-fb product, written out term by term."""
    half = A / 2
    za = lambda f: -load_a(f)
    zy = lambda f: -load_y(f)

    # Node a: linear tones, second-order products of stage one, its third-order product
    va_a = za(fa) * G[0] * half
    va_b_conj = za(-fb) * G[0] * half
    va_2a = za(2 * fa) * G[1] * half ** 2
    va_diff = za(fa - fb) * 2 * G[1] * half ** 2
    va_im3 = za(2 * fa - fb) * 3 * G[2] * half ** 3

    # Stage two's current at 2fa-fb, then the output
    current = (H[0] * va_im3 + H[1] * (2 * va_2a * va_b_conj + 2 * va_a * va_diff)
               + H[2] * 3 * va_a ** 2 * va_b_conj)
    return 2 * zy(2 * fa - fb) * current


def test_memoryless_cascade_matches_composite_cubic():
    flat = lambda f: 50.0
    network, devices = cascade(flat, flat)
    result = model.intermod(devices, network, "y")

    # Composite cubic of two memoryless stages, each inverting through its load
    a1, a2, a3 = (-50 * value for value in G)
    b1, b2, b3 = (-50 * value for value in H)
    c1 = b1 * a1
    c3 = b1 * a3 + 2 * b2 * a1 * a2 + b3 * a1 ** 3
    expected = 0.75 * c3 * A ** 3
    assert result.outputs["low"] == pytest.approx(expected, rel=1e-9)
    assert result.outputs["high"] == pytest.approx(expected, rel=1e-9)
    assert result.outputs["f1"] == pytest.approx(c1 * A, rel=1e-12)

    # G3 against the matched input voltage, half the EMF, on the fundamental's sign
    g3 = result.g3(resistance=1.0, capacitance=0.0)
    for side in ("low", "high"):
        assert g3[side].real == pytest.approx(8 * c3 * math.copysign(1, c1), rel=1e-9)
        assert abs(g3[side].imag) < 1e-9 * abs(g3[side].real)


def test_reactive_cascade_matches_hand_volterra_on_both_products():
    # A pole near the beat frequency and a different one at the harmonics
    load_a = lambda f: impedance(f, 80.0, 60e-12) + impedance(f, 20.0, 0.5e-12)
    load_y = lambda f: impedance(f, 300.0, 0.3e-12)
    network, devices = cascade(load_a, load_y)
    result = model.intermod(devices, network, "y")

    low = hand_product(load_a, load_y, F1, F2)
    high = hand_product(load_a, load_y, F2, F1)
    assert result.outputs["low"] == pytest.approx(low, rel=1e-9)
    assert result.outputs["high"] == pytest.approx(high, rel=1e-9)

    # The beat term's memory must part the two products
    assert abs(abs(low) - abs(high)) > 0.02 * abs(low)
    assert result.iip3()["iip3_dbm"] == pytest.approx(
        min(result.iip3()["iip3_low_dbm"], result.iip3()["iip3_high_dbm"]))


def test_products_swap_with_the_tones():
    load_a = lambda f: impedance(f, 80.0, 60e-12)
    load_y = lambda f: impedance(f, 300.0, 0.3e-12)
    network, devices = cascade(load_a, load_y)
    result = model.intermod(devices, network, "y")

    # Exchanging the tones' roles must give the other product, never the same one twice
    assert result.outputs["low"] == pytest.approx(hand_product(load_a, load_y, F1, F2), rel=1e-9)
    assert result.outputs["low"] != pytest.approx(hand_product(load_a, load_y, F2, F1), rel=1e-3)
    assert result.outputs["high"] == pytest.approx(hand_product(load_a, load_y, F2, F1), rel=1e-9)


def test_iip3_of_a_known_cubic():
    flat = lambda f: 1.0
    network, devices = cascade(flat, flat)
    result = model.intermod(devices, network, "y")
    a1, a3 = -G[0], -G[2]
    b1, b2, b3 = -H[0], -H[1], -H[2]
    c1 = b1 * a1
    c3 = b1 * a3 + 2 * b2 * a1 * -G[1] + b3 * a1 ** 3
    iip3_emf = math.sqrt(4 / 3 * abs(c1 / c3))
    expected = 10 * math.log10((iip3_emf / 2) ** 2 / (2 * 50) / 1e-3)
    assert result.iip3()["iip3_low_dbm"] == pytest.approx(expected, abs=1e-9)


# Taylor fits

def known_current(coefficients, centre):
    def current(points):
        offset = np.asarray(points) - np.asarray(centre)
        return np.array([sum(value * np.prod(row ** np.array(powers))
                             for powers, value in coefficients.items()) for row in offset])
    return current


def grid(centre, spans=(0.04, 0.1, 0.04), counts=(9, 5, 5)):
    axes = [c + s * np.linspace(-1, 1, n) if n > 1 else np.array([c])
            for c, s, n in zip(centre, spans, counts)]
    return np.array(list(product(*axes)))


TRUE = {(0, 0, 0): 2.4e-3, (1, 0, 0): 0.023, (0, 1, 0): 1.1e-3, (0, 0, 1): -0.027,
        (2, 0, 0): 0.15, (1, 1, 0): 0.02, (0, 2, 0): -2e-3, (1, 0, 1): -0.3, (0, 0, 2): 0.17,
        (0, 1, 1): -0.01, (3, 0, 0): -0.6, (2, 1, 0): 0.05, (2, 0, 1): 0.9, (1, 1, 1): 0.04,
        (1, 0, 2): -0.8, (0, 0, 3): 0.3, (1, 2, 0): 0.01, (0, 3, 0): 0.002}


def test_taylor_fit_recovers_cross_terms_at_the_operating_current():
    # The copy's current equals the circuit's 3 mV up the gate from the sweep centre
    true_point = (0.603, 0.55, 0.006)
    current = known_current(TRUE, true_point)
    centre = (0.600, 0.55, 0.006)
    points = grid(centre)
    fitted, offset = model.taylor_at_current(points, current(points), centre, TRUE[(0, 0, 0)])
    assert offset == pytest.approx(0.003, abs=1e-9)
    for powers, value in TRUE.items():
        if 1 <= sum(powers) <= 3:
            assert fitted[powers] == pytest.approx(value, rel=1e-6, abs=1e-12), powers
    assert set(fitted) == {powers for powers in model.monomials(3, 3) if sum(powers) >= 1}


def test_taylor_fit_of_a_grounded_source():
    coefficients = {powers: value for powers, value in TRUE.items() if powers[2] == 0}
    centre = (0.55, 1.0, 0.0)
    points = grid(centre, counts=(9, 5, 1))
    fitted, _ = model.taylor_at_current(points, known_current(coefficients, centre)(points),
                                        centre, coefficients[(0, 0, 0)])
    assert fitted[(2, 1, 0)] == pytest.approx(0.05, rel=1e-6)
    assert (0, 0, 1) not in fitted


@pytest.mark.parametrize("garble", ["nan", "short", "outside", "falling", "flat_gate", "shape",
                                    "too_few_gate_values", "target"])
def test_garbled_sweeps_fail(garble):
    centre = (0.6, 0.55, 0.0)
    points = grid(centre)
    currents = known_current(TRUE, centre)(points)
    target = TRUE[(0, 0, 0)]
    if garble == "nan":
        currents[7] = np.nan
    elif garble == "short":
        points, currents = points[:20], currents[:20]
    elif garble == "outside":
        centre = (0.6, 0.9, 0.0)
    elif garble == "falling":
        currents = 2 * target - currents
    elif garble == "flat_gate":
        points = grid(centre, counts=(1, 5, 5))
        currents = known_current(TRUE, centre)(points)
    elif garble == "shape":
        currents = currents[:-1]
    elif garble == "too_few_gate_values":
        points = grid(centre, counts=(3, 5, 5))
        currents = known_current(TRUE, centre)(points)
    elif garble == "target":
        target = float("nan")
    with pytest.raises(model.ModelError):
        model.taylor_at_current(points, currents, centre, target)


def test_missing_transfer_fails():
    network, devices = cascade(lambda f: 50.0, lambda f: 50.0)
    del network.z[("a", "first")][(2, 0)]
    with pytest.raises(model.ModelError, match="no transfer"):
        model.intermod(devices, network, "y")


def test_negative_frequencies_are_conjugates():
    network = model.Network({("n", "input"): {(-1, 1): 3 + 4j}})
    assert network("n", "input", (1, -1)) == 3 - 4j
    assert network("n", "input", (-1, 1)) == 3 + 4j
    assert cmath.isclose(network(None, "input", (1, -1)), 0)


def test_taylor_fit_of_a_pmos_current():
    # A PMOS drain-to-source current is negative and rises towards zero with the gate voltage
    coefficients = dict(TRUE)
    coefficients[(0, 0, 0)] = -2.4e-3
    centre = (0.55, 0.60, 1.2)
    points = grid(centre, counts=(9, 5, 1))
    plain = {powers: value for powers, value in coefficients.items() if powers[2] == 0}
    currents = known_current(plain, centre)(points)
    fitted, offset = model.taylor_at_current(points, currents, centre, -2.4e-3, polarity=-1)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert fitted[(1, 0, 0)] == pytest.approx(0.023, rel=1e-6)
    assert fitted[(3, 0, 0)] == pytest.approx(-0.6, rel=1e-6)
    assert fitted[(1, 2, 0)] == pytest.approx(0.01, rel=1e-6)

    # Either sign of current with the other polarity is garbled
    with pytest.raises(model.ModelError, match="sign"):
        model.taylor_at_current(points, currents, centre, -2.4e-3, polarity=1)
    with pytest.raises(model.ModelError, match="sign"):
        model.taylor_at_current(points, -currents, centre, 2.4e-3, polarity=-1)
    with pytest.raises(model.ModelError, match="polarity"):
        model.taylor_at_current(points, currents, centre, -2.4e-3, polarity=0)


# Charges

CHARGE = {
    "g": {(1, 0, 0): 1.2e-13, (0, 1, 0): -3e-14, (0, 0, 1): -8e-14, (2, 0, 0): 4e-14, (1, 1, 0): -1e-14,
          (1, 0, 1): 6e-14, (0, 0, 2): 2e-14, (3, 0, 0): -7e-14, (2, 0, 1): 1.5e-13, (1, 1, 1): 1e-14,
          (0, 2, 1): 3e-15, (4, 0, 0): 2e-13},
    "d": {(1, 0, 0): -4e-14, (0, 1, 0): 9e-14, (0, 2, 0): -6e-14, (1, 1, 0): 3e-14, (0, 3, 0): 5e-14,
          (2, 1, 0): -2e-14},
}


def charge_capacitances(charges, centre, counts=(5, 3, 3), spans=(0.04, 0.1, 0.04)):
    points = grid(centre, spans, counts)
    offset = points - np.asarray(centre)
    capacitances = {}
    for t, terminal in enumerate(model.TERMINALS):
        if terminal not in charges:
            continue
        for j in range(3):
            if counts[j] == 1:
                continue
            values = np.zeros(len(points))
            for powers, value in charges[terminal].items():
                if powers[j]:
                    lowered = list(powers)
                    lowered[j] -= 1
                    values += value * powers[j] * np.prod(offset ** np.array(lowered), axis=1)
            capacitances[(t, j)] = values
    return points, capacitances


def test_charge_fit_recovers_taylor_terms_from_capacitances():
    centre = (0.6, 0.55, 0.02)
    points, capacitances = charge_capacitances(CHARGE, centre)
    fitted = model.fit_charges(points, capacitances, centre)
    assert set(fitted) == {"g", "d"}
    for terminal, coefficients in CHARGE.items():
        for powers, value in coefficients.items():
            if sum(powers) <= 3:
                assert fitted[terminal][powers] == pytest.approx(value, rel=1e-6, abs=1e-20), (terminal, powers)
        assert all(sum(powers) <= 3 for powers in fitted[terminal])


def test_charge_fit_with_a_grounded_source():
    charges = {"g": {powers: value for powers, value in CHARGE["g"].items() if powers[2] == 0}}
    centre = (0.6, 1.0, 0.0)
    points, capacitances = charge_capacitances(charges, centre, counts=(5, 3, 1))
    fitted = model.fit_charges(points, capacitances, centre)
    assert fitted["g"][(3, 0, 0)] == pytest.approx(-7e-14, rel=1e-6)
    assert not any(powers[2] for powers in fitted["g"])


@pytest.mark.parametrize("garble", ["nan", "missing", "short"])
def test_garbled_capacitances_fail(garble):
    centre = (0.6, 0.55, 0.02)
    points, capacitances = charge_capacitances(CHARGE, centre)
    if garble == "nan":
        capacitances[(0, 1)][3] = np.nan
    elif garble == "missing":
        del capacitances[(0, 2)]
    else:
        capacitances[(1, 0)] = capacitances[(1, 0)][:-2]
    with pytest.raises(model.ModelError):
        model.fit_charges(points, capacitances, centre)


def test_drain_charge_current_matches_hand_volterra():
    # One transconductor into node a, whose drain charge q2 vd^2 + q3 vd^3 injects jw dQ into a
    gm, q2, q3 = 0.04, 3e-13, -2e-12
    load = lambda f: impedance(f, 300.0, 0.4e-12)
    keys = [(1, 0), (0, 1), (2, -1), (-1, 2), (2, 0), (0, 2), (-1, 1)]
    z = {("x", "input"): {}, ("a", "input"): {}, ("a", "stage"): {}, ("a", "stage.d"): {},
         ("x", "stage"): {}, ("x", "stage.d"): {}}
    for key in keys:
        za = -load(model.frequency(key))
        z[("x", "input")][key] = 1.0
        z[("a", "input")][key] = za * gm
        z[("a", "stage")][key] = za
        z[("a", "stage.d")][key] = za
        z[("x", "stage")][key] = 0.0
        z[("x", "stage.d")][key] = 0.0
    device = model.Device("stage", {"g": "x", "d": "a", "s": None}, {(1, 0, 0): gm},
                          {"d": {(0, 2, 0): q2, (0, 3, 0): q3}})
    result = model.intermod([device], model.Network(z), "a")

    # Node a, then its drain charge current at 2f1-f2
    half = A / 2
    za = lambda f: -load(f)
    w = lambda f: 2j * math.pi * f
    va1 = za(F1) * gm * half
    va2_conj = za(-F2) * gm * half
    va_2f1 = za(2 * F1) * w(2 * F1) * q2 * va1 ** 2
    va_diff = za(F1 - F2) * w(F1 - F2) * q2 * 2 * va1 * va2_conj
    f3 = 2 * F1 - F2
    charge = q2 * (2 * va_2f1 * va2_conj + 2 * va1 * va_diff) + q3 * 3 * va1 ** 2 * va2_conj
    expected = 2 * za(f3) * w(f3) * charge
    assert result.outputs["low"] == pytest.approx(expected, rel=1e-9)

    # Without the charge the output holds no product at all
    plain = model.Device("stage", device.nodes, device.current)
    with pytest.raises(model.ModelError, match="low output phasor"):
        model.intermod([plain], model.Network(z), "a")


def test_bulk_node_takes_the_terminal_voltages_relative_to_it():
    # A cubic transconductor whose bulk node follows half its gate sees half the gate voltage
    flat = lambda f: 50.0
    network, devices = cascade(flat, flat)
    half = {key: 0.5 * value for key, value in network.z[("x", "input")].items()}
    network.z[("h", "input")] = half
    network.z[("h", "first")] = dict(network.z[("x", "first")])
    network.z[("h", "second")] = dict(network.z[("x", "second")])
    cubic = {(1, 0, 0): G[0], (3, 0, 0): G[2]}
    plain = model.Device("first", {"g": "x", "d": None, "s": None}, cubic)
    shifted = model.Device("first", {"g": "x", "d": None, "s": None, "b": "h"}, cubic)
    ratio = model.intermod([shifted], network, "a").outputs["low"] / model.intermod([plain], network, "a").outputs["low"]
    assert ratio == pytest.approx(0.125, rel=1e-9)

    # A bulk that moves with the gate leaves no product at all
    network.z[("h", "input")] = dict(network.z[("x", "input")])
    moving = model.Device("first", {"g": "x", "d": None, "s": None, "b": "h"}, cubic)
    with pytest.raises(model.ModelError, match="low output phasor"):
        model.intermod([moving], network, "a")
