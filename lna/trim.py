# Sweet-spot trim code

import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The fit codes bracket the null at ss, tt and ff with 3 sigma of mismatch on the
# widened DAC (Bias currents, Mismatch)
DEFAULT_CODES = (1, 15, 29)
CODE_MIN = 0
CODE_MAX = 31

# Two-tone factor of the 2f1-f2 product, IM3 = (3/4) G3 Vi^3. The 9/4 factor belongs to the
# in-band terms at f1 and f2 (Characterizing the Linearity Sweet-Spot Evolution in FET
# Devices, Section II).
IM3_FACTOR = 0.75


class TrimError(Exception):
    pass


class SignError(TrimError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    clipped: bool
    fallback: bool
    zero: float
    slope: float
    coefficients: tuple
    codes: tuple
    g3: tuple


def signed_g3(im3, fund, x1, x2=None):
    im3 = np.asarray(im3, dtype=complex)
    fund = np.asarray(fund, dtype=complex)
    x1 = np.asarray(x1, dtype=complex)
    x2 = x1 if x2 is None else np.asarray(x2, dtype=complex)
    for name, value in (("im3", im3), ("fund", fund), ("x1", x1), ("x2", x2)):
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} phasor is not finite")
    for name, value in (("fund", fund), ("x1", x1), ("x2", x2)):
        if np.any(value == 0):
            raise ValueError(f"{name} phasor is zero")

    # Project G3 on the phase of the fundamental gain
    g3 = im3 / (IM3_FACTOR * x1**2 * np.conj(x2))
    g1 = fund / x1
    return np.real(g3 * np.conj(g1)) / np.abs(g1)


def complex_g3(im3, fund, x1, x2=None):
    """G3 of a 2fa-fb product on the fundamental's phase: in-phase plus j times quadrature.

    x1 and fund belong to the tone at fa, and x2 to the tone at fb, so the upper
    product 2f2-f1 takes its own fundamental and the tones in the other order.
    """
    in_phase = signed_g3(im3, fund, x1, x2)
    quadrature = signed_g3(-1j * np.asarray(im3, dtype=complex), fund, x1, x2)
    return in_phase + 1j * quadrature


def _check_sweep(codes, g3):
    if np.iscomplexobj(codes) or np.iscomplexobj(g3):
        raise ValueError("codes and G3 must be real")
    codes = np.asarray(codes, dtype=float)
    g3 = np.asarray(g3, dtype=float)
    if codes.ndim != 1 or g3.ndim != 1:
        raise ValueError("codes and G3 must be flat sequences")
    if len(codes) != len(g3):
        raise ValueError(f"{len(codes)} codes but {len(g3)} G3 values")
    if len(codes) != 3:
        raise ValueError(f"{len(codes)} codes, the trim takes exactly three")
    if not np.all(np.isfinite(codes)):
        raise ValueError(f"codes {codes.tolist()} are not all finite")
    if not np.all(np.isfinite(g3)):
        raise ValueError(f"G3 values {g3.tolist()} are not all finite")
    if np.any(codes != np.round(codes)):
        raise ValueError(f"codes {codes.tolist()} are not whole numbers")
    if np.any((codes < CODE_MIN) | (codes > CODE_MAX)):
        raise ValueError(f"codes {codes.tolist()} fall outside {CODE_MIN}..{CODE_MAX}")
    if len(set(codes.tolist())) != len(codes):
        raise ValueError(f"codes {codes.tolist()} hold a repeated code")
    return codes, g3


def _real_roots(c2, c1, c0):
    if c2 == 0:
        return [-c0 / c1] if c1 != 0 else []
    discriminant = c1 * c1 - 4 * c2 * c0
    if discriminant < 0:
        return []

    # Use the cancellation-free form, since c2 is tiny for a nearly straight sweep
    q = -0.5 * (c1 + math.copysign(math.sqrt(discriminant), c1))
    if q == 0:
        return [0.0]
    return [c0 / q, q / c2]


def find_code(codes, g3):
    codes, g3 = _check_sweep(codes, g3)
    order = np.argsort(codes)
    codes, g3 = codes[order], g3[order]
    low, high = codes[0], codes[-1]
    span = high - low

    # Fit the parabola
    c2, c1, c0 = (float(value) for value in np.linalg.solve(np.vander(codes, 3), g3))

    # Take the end toward the null when G3 has one sign at every fit code, because the null
    # then lies beyond the fit codes and the parabola's nearest zero can rise. The zero and
    # slope given are those of the straight line through the end codes.
    if np.all(g3 > 0) or np.all(g3 < 0):
        slope = float((g3[-1] - g3[0]) / span)
        if slope == 0:
            raise TrimError(f"G3 is equal at codes {low:g} and {high:g}, so it has no zero")
        zero = float(low - g3[0] / slope)
        code = CODE_MAX if g3[0] > 0 else CODE_MIN
        clipped = fallback = True
    else:
        # Keep the parabola's zero nearest the sweep centre
        roots = [root for root in _real_roots(c2, c1, c0) if low - span <= root <= high + span]
        if not roots:
            raise TrimError(f"the parabola through G3 has no zero near codes {low:g} to {high:g}")
        zero = min(roots, key=lambda root: abs(root - 0.5 * (low + high)))
        slope = 2 * c2 * zero + c1
        if not slope < 0:
            raise SignError(
                f"G3 rises through its zero at code {zero:.3g} (slope {slope:.3g} A/V^3 per code), "
                "but it must fall from expansion to compression")

        code = math.floor(zero + 0.5)
        clipped = not CODE_MIN <= code <= CODE_MAX
        code = min(max(code, CODE_MIN), CODE_MAX)
        fallback = False

    return TrimResult(
        code=code, clipped=clipped, fallback=fallback, zero=zero, slope=slope,
        coefficients=(c2, c1, c0), codes=tuple(int(code) for code in codes),
        g3=tuple(float(value) for value in g3))

def code_value(text):
    """A trim code from the command line or from signoff's --at code=N, which prints N.0."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"code {text!r} is not a number") from None
    if value != round(value) or not CODE_MIN <= value <= CODE_MAX:
        raise ValueError(f"code {text!r} is not a whole number from {CODE_MIN} to {CODE_MAX}")
    return int(value)


def trim_sweep(codes, im3, fund, x1, x2=None):
    # Allow one input amplitude for every code
    count = np.size(codes)
    for name, value in (("IM3", im3), ("fundamental", fund), ("x1", x1), ("x2", x2)):
        size = np.size(value)
        if np.ndim(value) > 1 or (size != count and not (name.startswith("x") and size == 1)):
            raise ValueError(f"{count} codes but {size} {name} phasors")
    return find_code(codes, signed_g3(im3, fund, x1, x2))


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such sweep file")
    text = path.read_text()

    # Accept JSON records or a CSV with a header row
    if text.lstrip().startswith(("[", "{")):
        records = json.loads(text)
        if isinstance(records, dict):
            records = records.get("sweep")
        if not isinstance(records, list):
            raise ValueError(f"{path}: expected a list of records or a 'sweep' list")
    else:
        records = list(csv.DictReader(text.splitlines()))
    if not records:
        raise ValueError(f"{path}: no records")

    columns = {"code": [], "im3": [], "fund": [], "x1": [], "x2": []}
    for number, record in enumerate(records, 1):
        if not isinstance(record, dict):
            raise ValueError(f"{path}: record {number} is not a mapping")

        def field(name):
            if name not in record or record[name] in (None, ""):
                raise ValueError(f"{path}: record {number} has no {name}")
            return float(record[name])

        columns["code"].append(field("code"))
        columns["im3"].append(complex(field("y3_re"), field("y3_im")))
        columns["fund"].append(complex(field("y1_re"), field("y1_im")))
        if "vi" in record:
            columns["x1"].append(complex(field("vi")))
            columns["x2"].append(complex(field("vi")))
        else:
            columns["x1"].append(complex(field("x1_re"), field("x1_im")))
            columns["x2"].append(complex(field("x2_re"), field("x2_im")))
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lna.trim",
        description="Sweet-spot trim code from the third-order phasors at three DAC codes.")
    parser.add_argument(
        "file", help="JSON or CSV with code, y3_re, y3_im, y1_re, y1_im and either "
        "x1_re, x1_im, x2_re, x2_im or vi per code")
    args = parser.parse_args(argv)

    try:
        sweep = read_sweep(args.file)
        result = trim_sweep(sweep["code"], sweep["im3"], sweep["fund"], sweep["x1"], sweep["x2"])
    except (OSError, ValueError, TrimError) as exc:
        print(f"lna.trim: error: {exc}", file=sys.stderr)
        return 1

    c2, c1, c0 = result.coefficients
    print(f"trim_code = {result.code}")
    print(f"trim_clipped = {int(result.clipped)}")
    print(f"trim_fallback = {int(result.fallback)}")
    print(f"trim_zero = {result.zero:.6g}")
    print(f"trim_slope = {result.slope:.6g}")
    for code, value in zip(result.codes, result.g3):
        print(f"g3_code{code} = {value:.6g}")
    print(f"fit_c2 = {c2:.6g}")
    print(f"fit_c1 = {c1:.6g}")
    print(f"fit_c0 = {c0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
