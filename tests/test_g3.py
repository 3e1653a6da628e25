# In-phase and quadrature G3 of both third-order products

import numpy as np
import pytest

from lna.trim import complex_g3
from lna.twotone import F1, F2, measure


def product_phasors(g3_low, g3_high, a1=25e-3, gain_phase=2.2):
    # Unequal tones with their own phases, each product on its own fundamental's phase
    x1 = 0.010 * np.exp(0.7j)
    x2 = 0.013 * np.exp(-0.5j)
    rotation = np.exp(1j * gain_phase)
    y1 = a1 * rotation * x1
    y2 = a1 * rotation * x2
    y_low = 0.75 * g3_low * rotation * x1**2 * np.conj(x2)
    y_high = 0.75 * g3_high * rotation * x2**2 * np.conj(x1)
    return x1, x2, y1, y2, y_low, y_high


@pytest.mark.parametrize("g3_low, g3_high", [(0.1 + 0.27j, -0.05 + 0.13j), (-0.05 + 0.13j, 0.1 + 0.27j)])
def test_both_products_in_both_orders(g3_low, g3_high):
    print(f"checking G3 low {g3_low} and high {g3_high} A/V^3")
    x1, x2, y1, y2, y_low, y_high = product_phasors(g3_low, g3_high)
    low = complex_g3(y_low, y1, x1, x2)
    high = complex_g3(y_high, y2, x2, x1)
    assert low == pytest.approx(g3_low, rel=1e-9)
    assert high == pytest.approx(g3_high, rel=1e-9)

    # Swapped tones give another answer, so a swap is seen
    assert abs(complex_g3(y_high, y2, x1, x2) - g3_high) > 0.01


def test_quadrature_sign():
    print("checking that a product leading the fundamental by 90 degrees reads +j")
    x1, x2, y1, _, _, _ = product_phasors(0, 0)
    y_low = 0.75 * 0.2j * (y1 / x1) / abs(y1 / x1) * x1**2 * np.conj(x2)
    value = complex_g3(y_low, y1, x1, x2)
    assert value.real == pytest.approx(0, abs=1e-12)
    assert value.imag == pytest.approx(0.2, rel=1e-9)


def test_memoryless_cubic_has_no_quadrature(time_points):
    a1, a3, vi = 30e-3, -0.4, 0.01
    print(f"checking a memoryless cubic, a3 {a3} A/V^3: equal products, no quadrature")
    voltage = vi * (np.cos(2 * np.pi * F1 * time_points) + np.cos(2 * np.pi * F2 * time_points))
    current = a1 * voltage + a3 * voltage**3
    result = measure(time_points, voltage, time_points, current)
    low = complex_g3(result.outputs["low"], result.outputs["f1"], result.x1, result.x2)
    high = complex_g3(result.outputs["high"], result.outputs["f2"], result.x2, result.x1)
    for value in (low, high):
        assert value.real == pytest.approx(a3, rel=0.01)
        assert abs(value.imag) < 0.01 * abs(a3)


def test_non_finite_phasor_fails():
    print("checking that a non-finite product is refused")
    x1, x2, y1, _, _, _ = product_phasors(0, 0)
    with pytest.raises(ValueError):
        complex_g3(complex("nan"), y1, x1, x2)
