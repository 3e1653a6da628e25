# Two-tone IIP3 measurement

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from lna.trim import signed_g3

F1 = 2.43e9
F2 = 2.47e9
PIN_DBM = -30.0
SOURCE_RESISTANCE = 50.0
WINDOW_START = 20e-9
WINDOW_LENGTH = 100e-9
SAMPLES_PER_PERIOD = 64
MIN_POINTS_PER_PERIOD = 16
SPLINE_MARGIN = 3

# A Hann window keeps every tone and product exact, since they sit two or more bins apart,
# and stops the DC blocks' settling tail from leaking into the product bins
WINDOWS = ("hann", "rectangular")
WINDOW = "hann"


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class TwoTone:
    f1: float
    f2: float
    pin_dbm: float
    inputs: dict
    outputs: dict
    p_fund_low_db: float
    p_fund_high_db: float
    p_im3_low_db: float
    p_im3_high_db: float
    im3_low_dbc: float
    im3_high_dbc: float
    iip3_low_dbm: float
    iip3_high_dbm: float
    iip3_dbm: float

    @property
    def x1(self):
        return self.inputs["f1"]

    @property
    def x2(self):
        return self.inputs["f2"]

    @property
    def y1(self):
        return self.outputs["f1"]

    @property
    def y3(self):
        return self.outputs["low"]

    def figures(self):
        values = {
            "iip3_dbm": self.iip3_dbm,
            "iip3_low_dbm": self.iip3_low_dbm,
            "iip3_high_dbm": self.iip3_high_dbm,
            "im3_low_dbc": self.im3_low_dbc,
            "im3_high_dbc": self.im3_high_dbc,
            "p_fund_low_db": self.p_fund_low_db,
            "p_fund_high_db": self.p_fund_high_db,
            "p_im3_low_db": self.p_im3_low_db,
            "p_im3_high_db": self.p_im3_high_db,
        }
        for name, phasor in (("x1", self.x1), ("x2", self.x2), ("y1", self.y1), ("y3", self.y3)):
            values[f"{name}_re"] = phasor.real
            values[f"{name}_im"] = phasor.imag
        values["g3"] = float(signed_g3(self.y3, self.y1, self.x1, self.x2))
        return values


def emf_amplitude(pin_dbm, resistance=SOURCE_RESISTANCE):
    """Peak EMF behind the source resistance that makes pin_dbm of available power."""
    if not math.isfinite(pin_dbm):
        raise MeasurementError(f"input power {pin_dbm} is not finite")
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (pin_dbm / 10))


def tone_frequencies(f1=F1, f2=F2):
    return {"f1": f1, "f2": f2, "low": 2 * f1 - f2, "high": 2 * f2 - f1}


def read_wrdata(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # Take vector names from a wr_vecnames header when present
    header = None
    try:
        [float(token) for token in lines[0].split()]
    except ValueError:
        header = lines[0].split()
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: no data rows")

    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError as exc:
        raise MeasurementError(f"{path}: {exc}") from None
    columns = data.shape[1]
    if columns < 2 or columns % 2:
        raise MeasurementError(f"{path}: {columns} columns, expected time and value pairs")
    if header is not None:
        if len(header) != columns:
            raise MeasurementError(f"{path}: header names {len(header)} columns, rows have {columns}")
        header_names = header[1::2]
        if names is not None and list(names) != header_names:
            raise MeasurementError(f"{path}: header vectors {header_names} differ from {list(names)}")
        names = header_names
    if names is None:
        names = [f"v{index}" for index in range(columns // 2)]
    names = list(names)
    if columns != 2 * len(names):
        raise MeasurementError(
            f"{path}: {columns} columns, expected {2 * len(names)} for vectors {names}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector names {names}")

    # Check the repeated time columns
    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasurementError(f"{path}: time column of {names[index]} differs from the first")
    return {name: (time, data[:, 2 * index + 1]) for index, name in enumerate(names)}


def phasors(time, value, frequencies, start=WINDOW_START, length=WINDOW_LENGTH,
            samples_per_period=SAMPLES_PER_PERIOD, window=WINDOW):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    end = start + length
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value shapes differ: {time.shape} and {value.shape}")
    if len(time) < 4:
        raise MeasurementError(f"{len(time)} points, too few for a spline")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        bad = int(np.argmax(np.diff(time) <= 0))
        raise MeasurementError(f"time is not increasing at point {bad + 1} (t = {time[bad + 1]:.6g} s)")

    # Check that the window is covered and coherent
    slack = 1e-6 * length
    if time[0] > start + slack or time[-1] < end - slack:
        raise MeasurementError(
            f"data from {time[0]:.6g} s to {time[-1]:.6g} s do not cover the window "
            f"{start:.6g} s to {end:.6g} s")
    bins = frequencies * length
    if np.any(np.abs(bins - np.round(bins)) > 1e-6):
        raise MeasurementError(f"frequencies {frequencies} are not coherent with a {length:.6g} s window")
    if window not in WINDOWS:
        raise MeasurementError(f"window {window!r} is none of {', '.join(WINDOWS)}")
    if window == "hann" and len(frequencies) > 1:
        spacing = np.diff(np.sort(np.round(bins)))
        if np.any((spacing > 0) & (spacing < 2)):
            raise MeasurementError("a Hann window needs the frequencies two bins or more apart")
    highest = float(np.max(frequencies))
    inside = int(np.count_nonzero((time >= start) & (time <= end)))
    needed = math.ceil(MIN_POINTS_PER_PERIOD * highest * length)
    if inside < needed:
        raise MeasurementError(f"{inside} points in the window, too few (need {needed})")

    # Resample the covering points on a uniform grid
    first = max(int(np.searchsorted(time, start, side="right")) - 1 - SPLINE_MARGIN, 0)
    last = min(int(np.searchsorted(time, end, side="left")) + 1 + SPLINE_MARGIN, len(time))
    spline = CubicSpline(time[first:last], value[first:last])
    count = 2 ** math.ceil(math.log2(samples_per_period * highest * length))
    grid = start + length * np.arange(count) / count
    sampled = spline(grid)

    # Correlate on each exact bin, phase referred to t = 0
    weights = np.ones(count) if window == "rectangular" else 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    kernel = np.exp(-2j * np.pi * np.outer(frequencies, grid))
    return 2.0 / weights.sum() * (kernel @ (sampled * weights))


def _db(amplitude):
    if amplitude <= 0:
        raise MeasurementError("a tone or product has zero amplitude")
    return 20 * math.log10(amplitude)


def measure(time_in, value_in, time_out, value_out, pin_dbm=PIN_DBM, f1=F1, f2=F2,
            start=WINDOW_START, length=WINDOW_LENGTH, window=WINDOW):
    if not math.isfinite(pin_dbm):
        raise MeasurementError(f"input power {pin_dbm} is not finite")
    tones = tone_frequencies(f1, f2)
    keys = list(tones)
    frequencies = [tones[key] for key in keys]
    inputs = dict(zip(keys, phasors(time_in, value_in, frequencies, start, length, window=window)))
    outputs = dict(zip(keys, phasors(time_out, value_out, frequencies, start, length, window=window)))

    # Compare each fundamental with the product on its own side
    p_fund_low = _db(abs(outputs["f1"]))
    p_fund_high = _db(abs(outputs["f2"]))
    p_im3_low = _db(abs(outputs["low"]))
    p_im3_high = _db(abs(outputs["high"]))
    iip3_low = pin_dbm + (p_fund_low - p_im3_low) / 2
    iip3_high = pin_dbm + (p_fund_high - p_im3_high) / 2
    return TwoTone(
        f1=f1, f2=f2, pin_dbm=pin_dbm, inputs=inputs, outputs=outputs,
        p_fund_low_db=p_fund_low, p_fund_high_db=p_fund_high,
        p_im3_low_db=p_im3_low, p_im3_high_db=p_im3_high,
        im3_low_dbc=p_im3_low - p_fund_low, im3_high_dbc=p_im3_high - p_fund_high,
        iip3_low_dbm=iip3_low, iip3_high_dbm=iip3_high, iip3_dbm=min(iip3_low, iip3_high))


def power_label(pin_dbm):
    """Name of an input power in figure names, such as m40 for -40 dBm."""
    if not math.isfinite(pin_dbm) or pin_dbm != round(pin_dbm):
        raise MeasurementError(f"input power {pin_dbm} is not a whole number of dBm")
    return f"m{-int(pin_dbm)}" if pin_dbm < 0 else f"p{int(pin_dbm)}"


def two_powers(measurements):
    """IIP3 as the worse of two input powers, and the IM3 slope of the worse product.

    measurements maps each input power (dBm a tone) to its TwoTone. Each product's IIP3 is
    the worse of its two powers, and the slope is the rise of that product's IM3 in dB per
    dB of input power between them, 3 in the third-order region.
    """
    if len(measurements) != 2:
        raise MeasurementError(f"{len(measurements)} input powers, the figure takes exactly two")
    low_pin, high_pin = sorted(measurements)
    if not (math.isfinite(low_pin) and math.isfinite(high_pin)) or low_pin == high_pin:
        raise MeasurementError(f"input powers {low_pin} and {high_pin} are not two finite powers")
    for pin, measurement in measurements.items():
        if measurement.pin_dbm != pin:
            raise MeasurementError(f"the measurement filed under {pin} dBm was made at {measurement.pin_dbm} dBm")
    low, high = measurements[low_pin], measurements[high_pin]
    figures = {f"iip3_{power_label(pin)}_dbm": measurements[pin].iip3_dbm for pin in (low_pin, high_pin)}
    products = {side: min(getattr(low, f"iip3_{side}_dbm"), getattr(high, f"iip3_{side}_dbm"))
                for side in ("low", "high")}
    worse = min(products, key=products.get)
    slope = (getattr(high, f"p_im3_{worse}_db") - getattr(low, f"p_im3_{worse}_db")) / (high_pin - low_pin)
    figures.update({
        "iip3_dbm": products[worse],
        "iip3_low_dbm": products["low"],
        "iip3_high_dbm": products["high"],
        "im3_slope": slope,
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


def measure_file(path, input_name=None, output_name=None, names=None, **options):
    waves = read_wrdata(path, names)
    vectors = list(waves)
    if len(vectors) < 2 and (input_name is None or output_name is None):
        raise MeasurementError(f"{path}: one vector, name the input and output explicitly")
    input_name = vectors[0] if input_name is None else input_name
    output_name = vectors[-1] if output_name is None else output_name
    for name in (input_name, output_name):
        if name not in waves:
            raise MeasurementError(f"{path}: no vector {name!r} among {vectors}")
    return measure(*waves[input_name], *waves[output_name], **options)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lna.twotone",
        description="IIP3 and third-order phasors from an ngspice wrdata two-tone transient.")
    parser.add_argument("file", help="wrdata file with time and value column pairs")
    parser.add_argument("--columns", nargs="+", metavar="NAME",
                        help="vector names in file order (taken from the header if it has one)")
    parser.add_argument("--input", dest="input_name", help="input vector (default the first)")
    parser.add_argument("--output", dest="output_name", help="output vector (default the last)")
    parser.add_argument("--pin-dbm", type=float, default=PIN_DBM, help="available power per tone")
    parser.add_argument("--f1", type=float, default=F1)
    parser.add_argument("--f2", type=float, default=F2)
    parser.add_argument("--start", type=float, default=WINDOW_START, help="window start in s")
    parser.add_argument("--length", type=float, default=WINDOW_LENGTH, help="window length in s")
    parser.add_argument("--window", choices=WINDOWS, default=WINDOW)
    args = parser.parse_args(argv)

    try:
        result = measure_file(
            args.file, args.input_name, args.output_name, args.columns, pin_dbm=args.pin_dbm,
            f1=args.f1, f2=args.f2, start=args.start, length=args.length, window=args.window)
        figures = result.figures()
    except (OSError, ValueError) as exc:
        print(f"lna.twotone: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"lna.twotone: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
