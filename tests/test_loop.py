# Output bias loop measurement

import math

import numpy as np
import pytest

from benches import dc_loop
from lna.loop import LoopError, injected_loop_gain, margins

FREQUENCY = np.logspace(2, 9, 281)


def two_poles(dc_gain, first, second):
    return dc_gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def test_two_pole_loop_has_its_margin():
    print("A0 = 100, poles at 10 kHz and 5 MHz, against the closed form")
    gain = two_poles(100, 1e4, 5e6)
    figures = margins(FREQUENCY, gain)
    unity = float(FREQUENCY[np.argmin(np.abs(np.abs(gain) - 1))])
    expected = 180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / 5e6))
    print(f"  {figures}")
    assert figures["gain_db"] == pytest.approx(40, abs=1e-3)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.03)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["crossings"] == 1


def test_injection_sign():
    print("a return of -10 V for 1 V into the load is a loop gain of +10")
    gain = injected_loop_gain(np.array([-10 + 0j, -5j]), np.array([1 + 0j, 1 + 0j]))
    assert gain == pytest.approx([10, 5j])


def piecewise(magnitude_points, phase_points):
    # Log magnitude and phase straight in log frequency between the given points
    x = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(x, *zip(*magnitude_points))
    phase = np.radians(np.interp(x, *zip(*phase_points)))
    return magnitude * np.exp(1j * phase)


# Three crossings of unit magnitude, near 20 kHz, 3.2 MHz and 24 MHz, with margins of
# 133.85, 52.5 and 41.25 degrees on the late schedule and 46.15, 97.5 and 120 on the early one
MAGNITUDE = [(2, 1.0), (5, -0.3), (6, -0.3), (7, 0.3), (8, -0.5), (9, -1.0)]
LATE_WORST = [(2, 0.0), (5, -60.0), (7, -150.0), (8, -120.0), (9, -170.0)]
EARLY_WORST = [(2, -80.0), (5, -150.0), (7, -60.0), (8, -60.0), (9, -100.0)]


@pytest.mark.parametrize("phase_points, expected", [(LATE_WORST, 41.25), (EARLY_WORST, 46.15)])
def test_worst_of_several_crossings(phase_points, expected):
    gain = piecewise(MAGNITUDE, phase_points)
    figures = margins(FREQUENCY, gain)
    print(f"three crossings, least margin {figures['phase_margin_deg']:.2f} degrees against {expected:.2f}")
    assert figures["crossings"] == 3
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("frequency, gain, match", [
    (FREQUENCY, two_poles(0.5, 1e4, 1e6), "never crosses 1"),
    (FREQUENCY, -two_poles(100, 1e4, 1e6), "not negative feedback"),
    (FREQUENCY[:50], two_poles(1e6, 1e2, 1e3)[:50], "stays above 1"),
    (FREQUENCY[::-1], two_poles(100, 1e4, 1e6), "rising"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, two_poles(100, 1e4, 1e6)), "non-finite"),
    (FREQUENCY[:10], two_poles(100, 1e4, 1e6), "frequencies but"),
])
def test_garbled_or_unmeasurable_sweeps_fail(frequency, gain, match):
    print(f"a sweep that can't give a margin fails: {match}")
    with pytest.raises(LoopError, match=match):
        margins(frequency, gain)


STAGE = """.subckt lna_out rfd rfout vbn vdd vss
Xmp0 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xrdc out gate_p vss rppd w=0.5u l=96u b=0     ; 50 kOhm
.ends lna_out
"""


def test_probe_opens_the_feed_alone():
    print("the probe sits between the output and the feed resistor, nowhere else")
    text = dc_loop.probed_netlist(STAGE)
    print(text)
    assert "Xrdc loop_feed gate_p vss rppd w=0.5u l=96u b=0" in text
    assert "Vloop loop_feed out dc 0 ac 1\n.ends lna_out" in text
    assert "Xmp0 out gate_p vdd vdd" in text


def test_missing_feed_fails():
    print("a stage without the feed resistor has no loop to open")
    with pytest.raises(RuntimeError, match="feed resistors"):
        dc_loop.probed_netlist(STAGE.replace("Xrdc out gate_p", "Xrdc out gate_n"))
