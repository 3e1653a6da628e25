# Trim code tests

import json
import subprocess
import sys

import numpy as np
import pytest

from lna.trim import DEFAULT_CODES, SignError, TrimError, find_code, signed_g3, trim_sweep
from lna.twotone import F1, F2, measure

CODES = (4, 14, 24)


def falling_a3(code):
    return 2e-3 * (13.6 - code)


def curved_g3(code):
    # Straight part crosses at 10, the bow moves the parabola zero to about 7.27
    return 2e-3 * (10 - code) + 1e-4 * (code - 4) * (code - 24)


def polynomial_current(time, a1, a2, a3, vi):
    voltage = vi * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return voltage, a1 * voltage + a2 * voltage**2 + a3 * voltage**3


def sweep_phasors(g3_values, a1=25e-3, vi=0.01, gain_phase=2.2, quadrature=0.4):
    # Rotate every term by the fundamental phase and add a quadrature part to G3
    x1 = vi * np.exp(0.7j)
    x2 = vi * np.exp(-0.5j)
    rotation = np.exp(1j * gain_phase)
    g3 = (np.asarray(g3_values) + 1j * quadrature * np.abs(g3_values)) * rotation
    y3 = 0.75 * g3 * x1**2 * np.conj(x2)
    y1 = a1 * rotation * x1 * np.ones(len(g3_values))
    return y3, y1, np.full(len(g3_values), x1), np.full(len(g3_values), x2)


@pytest.mark.parametrize("a3", [-0.5, 0.2])
@pytest.mark.parametrize("vi", [0.005, 0.02])
def test_polynomial_g3_measured(time_points, a3, vi):
    a1, a2 = 30e-3, 0.4
    print(f"polynomial Ids, a1 {a1} A/V, a2 {a2} A/V^2, a3 {a3} A/V^3, Vi {vi} V")
    voltage, current = polynomial_current(time_points, a1, a2, a3, vi)
    result = measure(time_points, voltage, time_points, current)
    g3 = signed_g3(result.y3, result.y1, result.x1, result.x2)
    g1 = result.y1 / result.x1
    print(f"  IM3 {abs(result.y3):.4e} A against (3/4) a3 Vi^3 = {0.75 * abs(a3) * vi**3:.4e} A")
    print(f"  G3 {g3:.5g} A/V^3, G1 {abs(g1):.6g} A/V")

    assert abs(result.y3) == pytest.approx(0.75 * abs(a3) * vi**3, rel=0.01)
    assert g3 == pytest.approx(a3, rel=0.01)
    assert g1.real == pytest.approx(a1 + 2.25 * a3 * vi**2, rel=1e-4)
    assert abs(g1.imag) < 1e-4 * abs(g1)


def test_two_tone_factor():
    a3, vi = -0.3, 0.02
    print("the 2f1-f2 product carries (3/4) G3 Vi^3, not (9/4)")
    value = signed_g3(0.75 * a3 * vi**3, 20e-3 * vi, vi)
    print(f"  G3 {value:.6g} A/V^3 for a3 {a3} A/V^3")
    assert value == pytest.approx(a3, rel=1e-9)
    assert abs(value - a3 / 3) > 0.5 * abs(a3)


def test_in_phase_projection():
    print("G3 is taken in phase with the fundamental gain")
    y3, y1, x1, x2 = sweep_phasors([-0.4, 0.3])
    values = signed_g3(y3, y1, x1, x2)
    print(f"  signed G3 {values} A/V^3")
    assert values == pytest.approx([-0.4, 0.3], rel=1e-9)


def test_falling_sweep_gives_code_14():
    print("a3 = 2e-3 (13.6 - code) A/V^3 through the phasor path")
    y3, y1, x1, x2 = sweep_phasors([falling_a3(code) for code in CODES])
    result = trim_sweep(CODES, y3, y1, x1, x2)
    print(f"  code {result.code}, zero {result.zero:.4f}, slope {result.slope:.4g}, G3 {result.g3}")
    assert result.g3 == pytest.approx([falling_a3(code) for code in CODES], rel=1e-9)
    assert result.g3[0] > 0 > result.g3[-1]
    assert result.slope == pytest.approx(-2e-3, rel=1e-6)
    assert result.zero == pytest.approx(13.6, abs=1e-9)
    assert result.code == 14
    assert not result.clipped and not result.fallback


def test_falling_polynomial_sweep_gives_code_14(time_points):
    print("polynomial Ids at each code, a3 = 2e-3 (13.6 - code) A/V^3, measured from waveforms")
    g3 = []
    for code in (24, 4, 14):
        voltage, current = polynomial_current(time_points, 30e-3, 0.2, falling_a3(code), 0.05)
        result = measure(time_points, voltage, time_points, current)
        g3.append(float(signed_g3(result.y3, result.y1, result.x1, result.x2)))
        print(f"  code {code}: G3 {g3[-1]:.5g} A/V^3, IM3 {result.im3_low_dbc:.2f} dBc")
    result = find_code((24, 4, 14), g3)
    print(f"  code {result.code}, zero {result.zero:.3f}, slope {result.slope:.4g}")
    assert result.g3 == pytest.approx([falling_a3(code) for code in CODES], rel=0.01, abs=2e-5)
    assert result.g3[0] > 0 > result.g3[-1]
    assert result.slope == pytest.approx(-2e-3, rel=0.02)
    assert result.code == 14


def test_rising_sweep_is_a_sign_error():
    print("G3 rising through its zero must be reported")
    with pytest.raises(SignError) as caught:
        find_code(CODES, [-falling_a3(code) for code in CODES])
    print(f"  {caught.value}")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0), (2, 0, 1)])
def test_code_order_does_not_matter(order):
    codes = [CODES[index] for index in order]
    g3 = [curved_g3(code) for code in codes]
    result = find_code(codes, g3)
    print(f"codes {codes}: code {result.code}, zero {result.zero:.4f}, fallback {result.fallback}")
    assert result.code == 7
    assert result.zero == pytest.approx(7.2668, abs=1e-3)
    assert not result.fallback
    assert result.codes == CODES
    assert result.g3 == pytest.approx([curved_g3(code) for code in CODES])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_phasor_sweep_order_does_not_matter(order):
    codes = [CODES[index] for index in order]
    y3, y1, x1, x2 = sweep_phasors([curved_g3(code) for code in codes])
    result = trim_sweep(codes, y3, y1, x1, x2)
    print(f"codes {codes}: code {result.code}")
    assert result.code == 7
    assert result.codes == CODES


def test_fit_coefficients_and_slope():
    print("the fit passes through the three points")
    g3 = [curved_g3(code) for code in CODES]
    result = find_code(CODES, g3)
    c2, c1, c0 = result.coefficients
    assert [c2 * code**2 + c1 * code + c0 for code in CODES] == pytest.approx(g3)
    assert result.slope == pytest.approx(2 * c2 * result.zero + c1)
    assert result.slope < 0


@pytest.mark.parametrize("zero, code", [(-3.0, 0), (40.0, 31)])
def test_zero_outside_range_is_clipped(zero, code):
    result = find_code(CODES, [1e-3 * (zero - value) for value in CODES])
    print(f"zero at {zero}: code {result.code}, clipped {result.clipped}")
    assert result.code == code
    assert result.clipped


def test_straight_line_fallback():
    print("G3 positive at every fit code, so the trim takes code 31 and the end points give the zero")
    g3 = [2e-3, 0.9e-3, 0.4e-3]
    result = find_code(CODES, g3)
    print(f"  code {result.code}, zero {result.zero:.3f}, fallback {result.fallback}")
    assert result.fallback
    assert result.zero == pytest.approx(29.0)
    assert result.code == 31 and result.clipped


def end_line(codes, g3):
    """Slope and zero of the straight line through the lowest and highest code."""
    low, high = min(codes), max(codes)
    by_code = dict(zip(codes, g3))
    slope = (by_code[high] - by_code[low]) / (high - low)
    return slope, low - by_code[low] / slope


def ff_g3(code):
    # Positive and slowly rising, like ff sample 2 of the trim spread, plus a bow
    return 2.26e-4 * (code + 1680) + 2e-6 * (code - 1) * (code - 29)


ORDERS = [(0, 1, 2), (2, 1, 0), (1, 2, 0)]


def positive_falling_g3(code):
    return 1e-3 * (40 - code)


def negative_g3(code):
    return -1e-3 * (code + 3) - 2e-5 * (code - 1) * (code - 29)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("shape", [ff_g3, positive_falling_g3])
def test_positive_sweep_gives_code_31(order, shape):
    codes = [DEFAULT_CODES[index] for index in order]
    g3 = [shape(code) for code in codes]
    result = find_code(codes, g3)
    slope, zero = end_line(codes, g3)
    print(f"{shape.__name__} at codes {codes}: code {result.code}, zero {result.zero:.4g}, "
          f"slope {result.slope:.4g}")
    assert result.code == 31
    assert result.clipped and result.fallback
    assert result.slope == pytest.approx(slope, rel=1e-9)
    assert result.zero == pytest.approx(zero, rel=1e-9)
    assert result.codes == DEFAULT_CODES
    assert result.g3 == pytest.approx([shape(code) for code in DEFAULT_CODES], rel=1e-12)
    c2, c1, c0 = result.coefficients
    assert [c2 * code**2 + c1 * code + c0 for code in codes] == pytest.approx(g3, rel=1e-9)


def test_one_sign_slope_keeps_its_sign():
    print("the straight line's slope rises for ff-like G3 and falls for G3 falling toward code 40")
    assert find_code(DEFAULT_CODES, [ff_g3(code) for code in DEFAULT_CODES]).slope > 0
    falling = find_code(DEFAULT_CODES, [positive_falling_g3(code) for code in DEFAULT_CODES])
    assert falling.slope < 0 and falling.zero == pytest.approx(40)


@pytest.mark.parametrize("order", ORDERS)
def test_negative_sweep_gives_code_0(order):
    codes = [DEFAULT_CODES[index] for index in order]
    g3 = [negative_g3(code) for code in codes]
    result = find_code(codes, g3)
    slope, zero = end_line(codes, g3)
    print(f"G3 negative at codes {codes}: code {result.code}, zero {result.zero:.4g}, slope {result.slope:.4g}")
    assert result.code == 0
    assert result.clipped and result.fallback
    assert result.slope == pytest.approx(slope, rel=1e-9) and result.slope < 0
    assert result.zero == pytest.approx(zero, rel=1e-9) and result.zero == pytest.approx(-3)
    assert result.codes == DEFAULT_CODES
    assert result.g3 == pytest.approx([negative_g3(code) for code in DEFAULT_CODES], rel=1e-12)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("crossing", [20, 1])
def test_rising_crossing_is_a_sign_error(order, crossing):
    codes = [DEFAULT_CODES[index] for index in order]
    g3 = [ff_g3(code) - ff_g3(crossing) for code in codes]
    print(f"G3 rising through zero at code {crossing}, codes {codes}, G3 {g3}, must be a sign error")
    with pytest.raises(SignError) as caught:
        find_code(codes, g3)
    print(f"  {caught.value}")


@pytest.mark.parametrize("order", ORDERS)
def test_zero_at_a_fit_code_is_a_crossing(order):
    codes = [CODES[index] for index in order]
    g3 = [-1e-4 * (code - 4) * (1 + 0.01 * code) for code in codes]
    print(f"G3 exactly zero at code 4 and negative above, codes {codes}")
    result = find_code(codes, g3)
    print(f"  code {result.code}, zero {result.zero:.4g}, clipped {result.clipped}")
    assert result.code == 4
    assert result.zero == pytest.approx(4, abs=1e-9)
    assert not result.clipped and not result.fallback


def test_zero_sweep_has_no_zero():
    print("G3 zero at every fit code gives no single zero")
    with pytest.raises(TrimError, match="no zero") as caught:
        find_code(DEFAULT_CODES, [0.0, 0.0, 0.0])
    print(f"  {caught.value}")


def test_flat_sweep_has_no_zero():
    with pytest.raises(TrimError, match="no zero"):
        find_code(CODES, [1e-3, 0.5e-3, 1e-3])


@pytest.mark.parametrize("codes, g3, message", [
    ((4, 14, 24), (1e-3, np.nan, -1e-3), "finite"),
    ((4, 14, 24), (1e-3, np.inf, -1e-3), "finite"),
    ((4, np.nan, 24), (1e-3, 0.0, -1e-3), "finite"),
    ((4, 14, 14), (1e-3, 0.0, -1e-3), "repeated"),
    ((4, 24), (1e-3, -1e-3), "three"),
    ((4, 10, 14, 24), (1e-3, 5e-4, 0.0, -1e-3), "three"),
    ((4, 14, 24), (1e-3, -1e-3), "G3 values"),
    ((4, 14, 32), (1e-3, 0.0, -1e-3), "outside"),
    ((-1, 14, 24), (1e-3, 0.0, -1e-3), "outside"),
    ((4, 14.5, 24), (1e-3, 0.0, -1e-3), "whole"),
])
def test_garbled_sweep_fails(codes, g3, message):
    print(f"codes {codes}, G3 {g3} must be refused")
    with pytest.raises(ValueError, match=message) as caught:
        find_code(codes, g3)
    print(f"  {caught.value}")


def test_garbled_phasors_fail():
    print("non-finite or zero phasors must be refused")
    with pytest.raises(ValueError, match="finite"):
        signed_g3(complex(np.nan, 0), 1e-3, 0.01)
    with pytest.raises(ValueError, match="zero"):
        signed_g3(1e-7, 0.0, 0.01)
    with pytest.raises(ValueError):
        trim_sweep(CODES, [1e-7, 1e-7], [1e-3] * 3, [0.01] * 3)


def sweep_records(codes, g3_values):
    y3, y1, x1, x2 = sweep_phasors(g3_values)
    return [{"code": code, "y3_re": float(a.real), "y3_im": float(a.imag), "y1_re": float(b.real),
             "y1_im": float(b.imag), "x1_re": float(c.real), "x1_im": float(c.imag),
             "x2_re": float(d.real), "x2_im": float(d.imag)}
            for code, a, b, c, d in zip(codes, y3, y1, x1, x2)]


def run_trim(project_root, path):
    run = subprocess.run([sys.executable, "-m", "lna.trim", str(path)], cwd=project_root,
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return run


@pytest.mark.parametrize("form", ["json", "csv", "vi"])
def test_command(tmp_path, project_root, form):
    codes = (24, 4, 14)
    records = sweep_records(codes, [falling_a3(code) for code in codes])
    path = tmp_path / f"sweep.{'json' if form == 'json' else 'csv'}"
    if form == "json":
        path.write_text(json.dumps({"sweep": records}))
    elif form == "csv":
        header = list(records[0])
        lines = [",".join(header)] + [",".join(repr(record[name]) for name in header)
                                      for record in records]
        path.write_text("\n".join(lines) + "\n")
    else:
        # Equal zero-phase tones given as one amplitude
        vi = 0.01
        lines = ["code,y3_re,y3_im,y1_re,y1_im,vi"]
        for code in codes:
            lines.append(f"{code},{0.75 * falling_a3(code) * vi**3!r},0,{25e-3 * vi!r},0,{vi}")
        path.write_text("\n".join(lines) + "\n")
    print(f"trim command on a {form} sweep")
    run = run_trim(project_root, path)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert figures["trim_code"] == "14"
    assert figures["trim_clipped"] == "0"
    assert float(figures["g3_code4"]) == pytest.approx(falling_a3(4), rel=1e-5)
    assert float(figures["g3_code24"]) == pytest.approx(falling_a3(24), rel=1e-5)
    assert float(figures["trim_slope"]) < 0


@pytest.mark.parametrize("sign, code", [(1, 31), (-1, 0)])
def test_command_one_sign(tmp_path, project_root, sign, code):
    codes = (29, 1, 15)
    g3 = [sign * ff_g3(value) for value in codes]
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(sweep_records(codes, g3)))
    print(f"trim command on a sweep with G3 of sign {sign:+d} at every fit code")
    run = run_trim(project_root, path)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    slope, zero = end_line(codes, g3)
    assert figures["trim_code"] == str(code)
    assert figures["trim_clipped"] == "1"
    assert figures["trim_fallback"] == "1"
    assert float(figures["trim_slope"]) == pytest.approx(slope, rel=1e-5)
    assert float(figures["trim_zero"]) == pytest.approx(zero, rel=1e-5)
    assert float(figures["g3_code29"]) == pytest.approx(sign * ff_g3(29), rel=1e-5)


@pytest.mark.parametrize("case", ["nan", "two_codes", "rising", "missing", "no_field"])
def test_command_fails(tmp_path, project_root, case):
    codes = CODES[:2] if case == "two_codes" else CODES
    sign = -1 if case == "rising" else 1
    records = sweep_records(codes, [sign * falling_a3(code) for code in codes])
    if case == "nan":
        records[1]["y3_re"] = float("nan")
    if case == "no_field":
        del records[2]["y1_im"]
    path = tmp_path / "sweep.json"
    if case != "missing":
        path.write_text(json.dumps(records))
    print(f"trim command on a {case} sweep must fail")
    run = run_trim(project_root, path)
    assert run.returncode != 0
    assert "trim_code" not in run.stdout
    assert "error" in run.stderr
