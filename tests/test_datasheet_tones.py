# Datasheet two-tone and one-tone tests

import math

import numpy as np
import pytest

from benches import datasheet_tones as power
from lna import twotone

RESISTANCE = 50.0
A1 = 10.0
A3 = 458.5


def _cubic(x, a3=A3):
    return A1 * x - a3 * x**3


def _one_tone(time, pin_dbm, a3=A3):
    emf = power.emf_amplitude(pin_dbm)
    source = emf * np.sin(2 * np.pi * power.TONE * time + 0.3)
    return source, _cubic(source / 2, a3)


def _expected_compression(pins, a3=A3):
    # Gain is a1 - (3/4) a3 x^2 at an input amplitude x, and x^2 = 2 R P
    x0 = 2 * RESISTANCE * 1e-3 * 10 ** (pins[0] / 10)
    reference = A1 - 0.75 * a3 * x0
    x_squared = (A1 - reference * 10 ** (-1 / 20)) / (0.75 * a3)
    return 10 * math.log10(x_squared / (2 * RESISTANCE * 1e-3))


def test_emf_of_the_available_power():
    print("checking the EMF behind 50 Ohm for -30 and -24 dBm")
    assert power.emf_amplitude(-30) == pytest.approx(0.020, rel=1e-12)
    assert power.emf_amplitude(-24) == pytest.approx(0.020 * 10 ** (6 / 20), rel=1e-12)
    with pytest.raises(power.PowerError, match="not finite"):
        power.emf_amplitude(math.nan)


def test_gain_of_a_known_tone(time_points):
    print("measuring a 20 dB gain with a phase shift on uneven time steps")
    source = 0.02 * np.sin(2 * np.pi * power.TONE * time_points)
    output = 0.1 * np.sin(2 * np.pi * power.TONE * time_points - 1.1)
    assert power.gain_db(time_points, source, time_points, output) == pytest.approx(20.0, abs=1e-3)
    assert power.gain_db(time_points, source, time_points, -output) == pytest.approx(20.0, abs=1e-3)
    late = power.gain_db(time_points, source, time_points, output, start=80e-9, length=40e-9)
    assert late == pytest.approx(20.0, abs=1e-3)


def test_compression_point_of_a_cubic(time_points):
    print("sweeping a cubic amplifier with a 1 dB point near -15 dBm")
    pins = np.arange(-30.0, -9.0, 1.0)
    gains = [power.gain_db(time_points, source, time_points, output)
             for source, output in (_one_tone(time_points, pin) for pin in pins)]
    expected = _expected_compression(pins)
    assert expected == pytest.approx(-15.0, abs=0.2)
    assert power.compression_point(pins, gains) == pytest.approx(expected, abs=0.05)


def test_compression_point_catches_a_factor_of_two(time_points):
    pins = np.arange(-30.0, -9.0, 1.0)
    gains = [power.gain_db(time_points, source, time_points, output)
             for source, output in (_one_tone(time_points, pin, 2 * A3) for pin in pins)]
    assert power.compression_point(pins, gains) == pytest.approx(_expected_compression(pins) - 3.0, abs=0.1)


def test_expansion_has_no_compression_point(time_points):
    pins = np.arange(-30.0, -9.0, 1.0)
    gains = [power.gain_db(time_points, source, time_points, output)
             for source, output in (_one_tone(time_points, pin, -A3) for pin in pins)]
    assert gains[-1] > gains[0]
    with pytest.raises(power.PowerError, match="falls by at most"):
        power.compression_point(pins, gains)


def test_im3_slope_of_a_cubic(time_points):
    print("measuring the IM3 slope of a cubic two-tone from -40 to -25 dBm")
    pins = [-40.0, -35.0, -30.0, -25.0]
    products = []
    for pin in pins:
        emf = power.emf_amplitude(pin)
        source = emf * (np.sin(2 * np.pi * twotone.F1 * time_points) + np.sin(2 * np.pi * twotone.F2 * time_points))
        output = A1 * source / 2 + 40.0 * (source / 2) ** 3
        measurement = twotone.measure(time_points, source, time_points, output, pin_dbm=pin)
        products.append(measurement.p_im3_low_db)
    assert power.slopes(pins, products) == pytest.approx([3.0, 3.0, 3.0], abs=0.01)


def test_slopes_of_known_lines():
    assert power.slopes([-40, -35, -30], [-100, -85, -70]) == pytest.approx([3.0, 3.0], abs=1e-12)
    assert power.slopes([-40, -35, -30], [-100, -95, -88]) == pytest.approx([1.0, 1.4], abs=1e-12)


@pytest.mark.parametrize("pins, levels, complaint", [
    ([-40], [-100], "at least two"),
    ([-40, -40, -30], [-100, -90, -80], "rising"),
    ([-30, -35, -40], [-100, -90, -80], "rising"),
    ([-40, math.nan, -30], [-100, -90, -80], "rising"),
    ([-40, -35, -30], [-100, -90], "levels"),
    ([-40, -35, -30], [-100, math.inf, -80], "not finite"),
])
def test_garbled_slopes_fail(pins, levels, complaint):
    with pytest.raises(power.PowerError, match=complaint):
        power.slopes(pins, levels)


@pytest.mark.parametrize("pins, gains, complaint", [
    ([-30, -20, -10], [20.0, 19.9, 19.5], "falls by at most"),
    ([-30, -20, -10], [20.0, 19.0], "gains"),
    ([-30, -20, -10], [20.0, math.nan, 18.0], "not finite"),
    ([-10, -20, -30], [20.0, 19.0, 18.0], "rising"),
])
def test_garbled_compression_sweep_fails(pins, gains, complaint):
    with pytest.raises(power.PowerError, match=complaint):
        power.compression_point(pins, gains)


def test_compression_point_interpolates_between_points():
    assert power.compression_point([-30, -20, -10], [20.0, 19.5, 18.5]) == pytest.approx(-15.0, abs=1e-12)
    assert power.compression_point([-30, -20, -10], [20.0, 19.0, 18.0]) == pytest.approx(-20.0, abs=1e-12)


@pytest.mark.parametrize("text, value", [("-40", -40.0), ("-20.0", -20.0), ("-6", -6.0)])
def test_input_power_values(text, value):
    assert power.pin_value(text) == value


@pytest.mark.parametrize("text", ["", "unset", "-70", "20", "nan"])
def test_garbled_input_power_fails(text):
    with pytest.raises(ValueError):
        power.pin_value(text)


@pytest.mark.parametrize("text, corner, code", [
    ("17", "ss_hot", 17),
    ("17.0", "tt", 17),
    ("tt:21,ss_hot:0,ff_cold:31", "tt", 21),
    ("tt:21,ss_hot:0,ff_cold:31", "ss_hot", 0),
    ("tt:21,ss_hot:0,ff_cold:31", "ff_cold", 31),
])
def test_code_of_each_corner(text, corner, code):
    assert power.corner_code(text, corner) == code


@pytest.mark.parametrize("text, complaint", [
    ("tt:21,ss_hot:0", "no code for corner ff_cold"),
    ("tt:21,ff_cold:3,ff_cold:31", "comes twice"),
    (":4,ff_cold:31", "empty"),
    ("tt:21,ff_cold:32", "whole number"),
    ("tt:21,ff_cold:unset", "not a number"),
    ("unset", "not a number"),
])
def test_garbled_corner_codes_fail(text, complaint):
    with pytest.raises(ValueError, match=complaint):
        power.corner_code(text, "ff_cold")
