# Two-tone measurement tests

import math
import subprocess
import sys

import numpy as np
import pytest

from lna.twotone import (F1, F2, MeasurementError, emf_amplitude, measure, measure_file, phasors,
                         power_label, two_powers,
                         read_wrdata, tone_frequencies)

TONES = tone_frequencies()
VI = 0.01


def cosine(time, phasor, frequency):
    return np.real(phasor * np.exp(2j * np.pi * frequency * time))


def two_tone_input(time, phase1=0.3, phase2=-1.1):
    x1 = VI * np.exp(1j * phase1)
    x2 = VI * np.exp(1j * phase2)
    return x1, x2, cosine(time, x1, F1) + cosine(time, x2, F2)


def output_signal(time, amplitudes, phases=(0.4, -2.0, 1.3, 2.9)):
    # Add DC, a beat and second harmonics that must not leak into the bins
    result = 2e-3 + 3e-4 * np.cos(2 * np.pi * (F2 - F1) * time)
    result += 2e-4 * np.cos(2 * np.pi * 2 * F1 * time) + 1e-4 * np.cos(2 * np.pi * (F1 + F2) * time)
    outputs = {}
    for (key, frequency), amplitude, phase in zip(TONES.items(), amplitudes, phases):
        outputs[key] = amplitude * np.exp(1j * phase)
        result = result + cosine(time, outputs[key], frequency)
    return outputs, result


def expected_iip3(amplitudes, pin_dbm=-30.0):
    fund_low, fund_high, im3_low, im3_high = amplitudes
    low = pin_dbm + 10 * math.log10(fund_low / im3_low)
    high = pin_dbm + 10 * math.log10(fund_high / im3_high)
    return low, high


def test_phasors_referred_to_time_origin(time_points):
    print("phasors of known cosines, window 20 ns to 120 ns")
    amplitudes = (1e-3, 0.8e-3, 1e-6, 3e-6)
    expected, signal = output_signal(time_points, amplitudes)
    measured = phasors(time_points, signal, list(TONES.values()))
    for (key, phasor), value in zip(expected.items(), measured):
        print(f"  {key}: expected {phasor:.6g}, measured {value:.6g}")
        assert abs(value - phasor) < 1e-3 * abs(phasor) + 1e-10


def test_iip3_known_answer(time_points):
    amplitudes = (1e-3, 0.8e-3, 1e-6, 3e-6)
    low, high = expected_iip3(amplitudes)
    print(f"expected IIP3 {low:.4f} dBm lower, {high:.4f} dBm upper")
    x1, x2, source = two_tone_input(time_points)
    _, signal = output_signal(time_points, amplitudes)
    result = measure(time_points, source, time_points, signal)
    print(f"measured IIP3 {result.iip3_low_dbm:.4f} dBm lower, {result.iip3_high_dbm:.4f} dBm upper")

    # Tight enough to catch 10 against 20 log and a swapped sideband
    assert result.iip3_low_dbm == pytest.approx(low, abs=0.02)
    assert result.iip3_high_dbm == pytest.approx(high, abs=0.02)
    assert result.iip3_dbm == pytest.approx(min(low, high), abs=0.02)
    assert result.im3_low_dbc == pytest.approx(-60.0, abs=0.02)
    assert result.im3_high_dbc == pytest.approx(20 * math.log10(3e-6 / 0.8e-3), abs=0.02)
    assert result.p_fund_low_db == pytest.approx(-60.0, abs=0.02)
    assert abs(result.x1 - x1) < 1e-4 * VI
    assert abs(result.x2 - x2) < 1e-4 * VI


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worse_sideband_reported(time_points, worse):
    amplitudes = (1e-3, 1e-3, 5e-6, 1e-6) if worse == "low" else (1e-3, 1e-3, 1e-6, 5e-6)
    low, high = expected_iip3(amplitudes)
    print(f"{worse} product larger, expected {low:.3f} and {high:.3f} dBm")
    _, _, source = two_tone_input(time_points)
    _, signal = output_signal(time_points, amplitudes)
    result = measure(time_points, source, time_points, signal)
    print(f"  measured {result.iip3_low_dbm:.3f} and {result.iip3_high_dbm:.3f} dBm, "
          f"figure {result.iip3_dbm:.3f} dBm")
    worse_value = low if worse == "low" else high
    assert worse_value < max(low, high) - 6
    assert result.iip3_dbm == pytest.approx(worse_value, abs=0.02)


def test_input_power_argument(time_points):
    print("IIP3 follows the stated power per tone")
    amplitudes = (1e-3, 1e-3, 1e-6, 1e-6)
    _, _, source = two_tone_input(time_points)
    _, signal = output_signal(time_points, amplitudes)
    at_30 = measure(time_points, source, time_points, signal).iip3_dbm
    at_20 = measure(time_points, source, time_points, signal, pin_dbm=-20.0).iip3_dbm
    print(f"  {at_30:.3f} dBm at -30 dBm, {at_20:.3f} dBm at -20 dBm")
    assert at_30 == pytest.approx(0.0, abs=0.02)
    assert at_20 - at_30 == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("header", [False, True])
def test_file_and_command(time_points, tmp_path, write_wrdata, project_root, header):
    print(f"wrdata file with header {header}, read by the API and the command")
    amplitudes = (1e-3, 0.9e-3, 2e-6, 1e-6)
    low, high = expected_iip3(amplitudes)
    _, _, source = two_tone_input(time_points)
    _, signal = output_signal(time_points, amplitudes)
    names = ["v(emf)", "v(out)"]
    path = write_wrdata(tmp_path / "twotone.txt", time_points, source, signal,
                        header=["time", names[0], "time", names[1]] if header else None)
    columns = None if header else names
    result = measure_file(path, names=columns)
    assert result.iip3_dbm == pytest.approx(min(low, high), abs=0.02)

    command = [sys.executable, "-m", "lna.twotone", str(path)]
    if not header:
        command += ["--columns", *names]
    run = subprocess.run(command, cwd=project_root, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(min(low, high), abs=0.02)
    assert float(figures["im3_low_dbc"]) == pytest.approx(20 * math.log10(2e-6 / 1e-3), abs=0.02)


def test_three_vectors_by_name(time_points, tmp_path, write_wrdata):
    print("input and output picked by name among three vectors")
    amplitudes = (1e-3, 1e-3, 1e-6, 2e-6)
    _, _, source = two_tone_input(time_points)
    _, signal = output_signal(time_points, amplitudes)
    path = write_wrdata(tmp_path / "three.txt", time_points, 2 * source, source, signal)
    result = measure_file(path, "rfin", "out", names=["emf", "rfin", "out"])
    assert abs(result.x1) == pytest.approx(VI, rel=1e-4)
    assert result.iip3_dbm == pytest.approx(min(expected_iip3(amplitudes)), abs=0.02)


def garbled_file(case, time_points, coarse_time_points, tmp_path, write_wrdata):
    path = tmp_path / f"{case}.txt"
    if case == "missing":
        return path
    if case == "text":
        path.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 abc 1e-12 2.0\n")
        return path
    if case == "empty":
        path.write_text("")
        return path

    time = coarse_time_points if case == "too_few" else time_points.copy()
    _, _, source = two_tone_input(time)
    _, signal = output_signal(time, (1e-3, 1e-3, 1e-6, 1e-6))
    if case == "nan":
        signal[len(signal) // 2] = np.nan
    elif case == "non_monotonic":
        middle = len(time) // 2
        time[[middle, middle + 1]] = time[[middle + 1, middle]]
    elif case == "odd_columns":
        np.savetxt(path, np.column_stack([time, source, signal]), fmt="% .8e")
        return path
    elif case == "extra_vector":
        return write_wrdata(path, time, source, signal, signal)
    elif case == "window":
        short = time < 100e-9
        time, source, signal = time[short], source[short], signal[short]
    return write_wrdata(path, time, source, signal)


GARBLED = ["nan", "non_monotonic", "odd_columns", "extra_vector", "window", "too_few", "text",
           "empty", "missing"]


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(time_points, coarse_time_points, tmp_path, write_wrdata,
                             project_root, case):
    path = garbled_file(case, time_points, coarse_time_points, tmp_path, write_wrdata)
    print(f"{case}: {path.name} must be refused")
    expected = FileNotFoundError if case == "missing" else MeasurementError
    with pytest.raises(expected) as caught:
        measure_file(path, names=["in", "out"])
    print(f"  raised {type(caught.value).__name__}: {caught.value}")

    run = subprocess.run([sys.executable, "-m", "lna.twotone", str(path), "--columns", "in", "out"],
                         cwd=project_root, capture_output=True, text=True)
    print(f"  command exit {run.returncode}: {run.stderr.strip()}")
    assert run.returncode != 0
    assert run.stdout.strip() == ""
    assert "error" in run.stderr


def test_unknown_vector_fails(time_points, tmp_path, write_wrdata):
    print("a vector name absent from the file must be refused")
    _, _, source = two_tone_input(time_points)
    path = write_wrdata(tmp_path / "names.txt", time_points, source, source)
    with pytest.raises(MeasurementError, match="no vector"):
        measure_file(path, "in", "rfout", names=["in", "out"])


def test_incoherent_window_fails(time_points):
    print("a window that does not hold whole periods must be refused")
    _, _, source = two_tone_input(time_points)
    with pytest.raises(MeasurementError, match="coherent"):
        phasors(time_points, source, [F1], length=99.5e-9)


def test_reader_keeps_vectors_apart(time_points, tmp_path, write_wrdata):
    print("each vector is read from its own value column")
    path = write_wrdata(tmp_path / "pairs.txt", time_points, np.sin(time_points * 1e9),
                        np.cos(time_points * 1e9))
    waves = read_wrdata(path, ["a", "b"])
    assert np.allclose(waves["a"][1], np.sin(time_points * 1e9), atol=1e-8)
    assert np.allclose(waves["b"][1], np.cos(time_points * 1e9), atol=1e-8)
    assert np.allclose(waves["b"][0], time_points, rtol=1e-8)


# Two input powers

def polynomial_two_tone(time_points, pin_dbm, a3, a5, skew=0.0):
    """Two tones of pin_dbm through y = x + a3 x^3 + a5 x^5, with an extra tone-2 weight on the upper product."""
    emf = emf_amplitude(pin_dbm)
    x = 0.5 * emf * (np.cos(2 * np.pi * F1 * time_points) + np.cos(2 * np.pi * F2 * time_points))
    y = x + a3 * x ** 3 + a5 * x ** 5 + skew * a3 * (0.5 * emf) ** 3 * np.cos(2 * np.pi * (2 * F2 - F1) * time_points)
    source = emf * (np.cos(2 * np.pi * F1 * time_points) + np.cos(2 * np.pi * F2 * time_points))
    return measure(time_points, source, time_points, y, pin_dbm=pin_dbm)


def test_emf_amplitude():
    assert emf_amplitude(-30) == pytest.approx(0.020, rel=1e-12)
    assert emf_amplitude(-40) == pytest.approx(0.020 / math.sqrt(10), rel=1e-12)
    with pytest.raises(MeasurementError):
        emf_amplitude(math.nan)


def test_cubic_keeps_its_iip3_and_a_slope_of_three(time_points):
    print("pure cubic at -40 and -30 dBm")
    runs = {pin: polynomial_two_tone(time_points, pin, a3=-40.0, a5=0.0) for pin in (-40.0, -30.0)}
    figures = two_powers(runs)
    print("  " + ", ".join(f"{name} {value:.4f}" for name, value in figures.items()))

    # IIP3 of y = x + a3 x^3 at the matched input voltage, half the EMF, and 50 Ohm
    expected = 10 * math.log10(4 / 3 / 40 / 2 / 50 / 1e-3)
    # The fundamental's own compression parts the two powers by a few hundredths of a dB
    assert figures["iip3_m40_dbm"] == pytest.approx(figures["iip3_m30_dbm"], abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(runs[-30.0].iip3_dbm, abs=1e-12)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worse_power_and_product_are_taken(time_points, order):
    # A fifth-order term of the cubic's sign worsens the high power, of the other sign the low one
    a5 = -3e4 if order == "rising" else 3e4
    runs = {pin: polynomial_two_tone(time_points, pin, a3=-40.0, a5=a5, skew=0.6) for pin in (-40.0, -30.0)}
    figures = two_powers(runs)
    low_power, high_power = runs[-40.0], runs[-30.0]
    print(f"  {order}: " + ", ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    assert figures["iip3_m40_dbm"] == pytest.approx(low_power.iip3_dbm, abs=1e-12)
    assert figures["iip3_m30_dbm"] == pytest.approx(high_power.iip3_dbm, abs=1e-12)
    assert abs(figures["iip3_m40_dbm"] - figures["iip3_m30_dbm"]) > 0.3
    assert figures["iip3_dbm"] == pytest.approx(min(figures["iip3_m40_dbm"], figures["iip3_m30_dbm"]), abs=1e-12)
    assert figures["iip3_low_dbm"] == pytest.approx(min(low_power.iip3_low_dbm, high_power.iip3_low_dbm), abs=1e-12)
    assert figures["iip3_high_dbm"] == pytest.approx(min(low_power.iip3_high_dbm, high_power.iip3_high_dbm), abs=1e-12)

    # The upper product is the larger one here, so the slope is its own
    assert figures["iip3_high_dbm"] < figures["iip3_low_dbm"]
    expected = (high_power.p_im3_high_db - low_power.p_im3_high_db) / 10
    assert figures["im3_slope"] == pytest.approx(expected, abs=1e-12)
    assert (figures["im3_slope"] > 3.05) if order == "rising" else (figures["im3_slope"] < 2.95)

    # The same runs filed in the other order give the same figures
    assert two_powers(dict(reversed(list(runs.items())))) == figures


@pytest.mark.parametrize("garble", ["one", "three", "mislabelled", "same"])
def test_garbled_powers_fail(time_points, garble):
    runs = {pin: polynomial_two_tone(time_points, pin, a3=-40.0, a5=0.0) for pin in (-40.0, -30.0, -20.0)}
    if garble == "one":
        runs = {-30.0: runs[-30.0]}
    elif garble == "mislabelled":
        runs = {-40.0: runs[-40.0], -35.0: runs[-30.0]}
    elif garble == "same":
        runs = {-30.0: runs[-30.0], -30.000000001: runs[-30.0]}
    with pytest.raises(MeasurementError):
        two_powers(runs)


def test_power_label():
    assert power_label(-40.0) == "m40"
    assert power_label(-30) == "m30"
    with pytest.raises(MeasurementError):
        power_label(-30.5)


def test_settling_tail_stays_out_of_the_product_bins(time_points):
    print("tones with a DC block's settling tail, 1 mV decaying over 15 ns")
    amplitudes = (1e-3, 1e-3, 1e-6, 1e-6)
    expected, signal = output_signal(time_points, amplitudes)
    tail = 1e-3 * np.exp(-time_points / 15e-9)
    frequencies = list(TONES.values())
    hann = phasors(time_points, signal + tail, frequencies)
    rectangular = phasors(time_points, signal + tail, frequencies, window="rectangular")
    for key, value, plain in zip(TONES, hann, rectangular):
        print(f"  {key}: Hann error {abs(value - expected[key]):.3g}, rectangular error {abs(plain - expected[key]):.3g}")

    # The product bins hold 1 uV, and the tail's leakage must stay below 1% of it
    assert abs(hann[2] - expected["low"]) < 1e-8
    assert abs(hann[3] - expected["high"]) < 1e-8
    assert abs(rectangular[2] - expected["low"]) > 1e-8


@pytest.mark.parametrize("garble", ["window", "neighbours"])
def test_window_garbles_fail(time_points, garble):
    _, signal = output_signal(time_points, (1e-3, 1e-3, 1e-6, 1e-6))
    if garble == "window":
        with pytest.raises(MeasurementError, match="window"):
            phasors(time_points, signal, [F1], window="hamming")
    else:
        with pytest.raises(MeasurementError, match="two bins"):
            phasors(time_points, signal, [F1, F1 + 10e6])
