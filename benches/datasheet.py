# LNA datasheet

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import statistics
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import datasheet_power as power
from benches import datasheet_table as table
from benches import records
from benches.datasheet_table import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/datasheet.toml"
MAIN_CONFIG = "signoff/lna.toml"
CORE_CONFIG = "signoff/lna_core.toml"
PENDING = "signoff/pending"
OUT = Path("build/datasheet")
DOC = Path("doc/datasheet.md")
FIGURES = Path("doc/datasheet")
RECORD = FIGURES / "figures.csv"
LAYOUT_PICTURE = Path("doc/lna_core_layout.png")
MODEL_BENCH = Path("benches/model_trim.py")
CORNERS = ("tt", "ss_hot", "ff_cold")
JOBS = int(os.environ.get("DATASHEET_JOBS", "3"))
MAX_PLOT_BYTES = 100_000

# Sweeps as in the ac and noise benches
SWEEP_CODES = (0, 16, 31)
CHECK_FREQUENCY = 2.45e9
BAND = (2.40e9, 2.50e9)
SOURCE_RESISTANCE = 50.0
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
CHECK_TOLERANCE_DB = 0.01

# Rows of benches/datasheet.toml
CODE_ROWS = {"low": "sheet_code_iip3_low", "high": "sheet_code_iip3_high"}
HELD_ROWS = {"low": "sheet_held_iip3_low", "high": "sheet_held_iip3_high"}
TRIM_ROWS = {"low": "sheet_iip3_low", "high": "sheet_iip3_high"}
POWER_ROWS = {
    "fund_low": "sheet_power_fund_low", "fund_high": "sheet_power_fund_high",
    "im3_low": "sheet_power_im3_low", "im3_high": "sheet_power_im3_high",
    "iip3_low": "sheet_power_iip3_low", "iip3_high": "sheet_power_iip3_high",
}
COMPRESSION_ROWS = {"gain": "sheet_compression_gain", "late": "sheet_compression_gain_late"}
MODEL_SAMPLES = 20

FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    values: dict


@dataclass(frozen=True)
class Run:
    """One signoff sim job of a part of the datasheet."""
    part: str
    name: str
    arguments: tuple

    @property
    def out(self):
        return OUT / self.name

    @property
    def log(self):
        return OUT / f"{self.name}.log"

    @property
    def command_file(self):
        return OUT / f"{self.name}.command"


# Waveform files

def read_sweep(path, count, width):
    """Frequency and count vectors of an ngspice wrdata file, width 2 for real and 3 for complex vectors."""
    if width not in (2, 3):
        raise ValueError(f"width {width} is neither 2 nor 3")
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: fewer than two frequency points")
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != count * width:
        raise DatasheetError(f"{path}: {data.shape[1]} columns, expected {count * width} for {count} vectors")
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: non-finite values")

    # Check the repeated frequency columns
    frequency = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, index * width], frequency):
            raise DatasheetError(f"{path}: the frequency column of vector {index + 1} differs from the first")
    if np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: frequency is not rising")
    if width == 3:
        return frequency, [data[:, index * 3 + 1] + 1j * data[:, index * 3 + 2] for index in range(count)]
    return frequency, [data[:, index * 2 + 1] for index in range(count)]


def decibels(ratio, what):
    ratio = np.abs(np.asarray(ratio))
    if np.any(ratio == 0):
        raise DatasheetError(f"{what} is zero, so it has no value in dB")
    return 20 * np.log10(ratio)


def _source(source):
    source = np.asarray(source, dtype=complex)
    if np.any(source == 0):
        raise DatasheetError("the source phasor is zero")
    return source


def gain_db(source, output):
    """Gain from the matched input voltage, half the source EMF, to the output."""
    return decibels(2 * np.asarray(output) / _source(source), "the gain")


def s11_db(source, node):
    """Reflection at a port fed from the source EMF behind the reference resistance."""
    return decibels(2 * np.asarray(node) / _source(source) - 1, "the reflection")


def nf_db(input_noise, resistance=SOURCE_RESISTANCE):
    """Noise figure from the input-referred noise density at the source EMF, against 4kT0R."""
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0):
        raise DatasheetError("the input-referred noise is negative")
    return 10 * np.log10(1 + input_noise**2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * resistance))


def read_ac(path):
    frequency, (source, node, output) = read_sweep(path, 3, 3)
    return Sweep(frequency, {"gain_db": gain_db(source, output), "s11_db": s11_db(source, node)})


def read_noise(path):
    frequency, (input_noise,) = read_sweep(path, 1, 2)
    return Sweep(frequency, {"nf_db": nf_db(input_noise)})


def value_at(sweep, name, frequency):
    matches = np.flatnonzero(np.abs(sweep.frequency - frequency) <= 1e-6 * frequency)
    if len(matches) != 1:
        raise DatasheetError(f"the sweep has no point at {frequency / 1e9:g} GHz")
    return float(sweep.values[name][matches[0]])


def band_worst(sweep, name, low, high):
    """Highest value from low to high, both ends included."""
    inside = (sweep.frequency >= low * (1 - 1e-9)) & (sweep.frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise DatasheetError(f"the sweep has fewer than two points from {low / 1e9:g} to {high / 1e9:g} GHz")
    return float(np.max(sweep.values[name][inside]))


def printed_figures(text, names):
    """The figures that a run printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match["name"] not in names:
            continue
        name = match["name"]
        if name in found:
            raise DatasheetError(f"{name} is printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise DatasheetError(f"{name} has no number: {match['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{name} is not finite")
        found[name] = value
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"no figure {', '.join(missing)} was printed")
    return found


# Runs

def code_list(config_path=CONFIG):
    """The codes of the coarse two-tones, from the rows of IIP3 against code."""
    config = tomllib.loads((ROOT / config_path).read_text())
    lists = [tuple(row.get("at", {}).get("code", ())) for row in config.get("spec", [])
             if row["name"] in CODE_ROWS.values()]
    if len(lists) != len(CODE_ROWS) or len(set(lists)) != 1 or not lists[0]:
        raise DatasheetError(f"rows {', '.join(CODE_ROWS.values())} must each sweep the same codes")
    codes = lists[0]
    if any(not isinstance(code, int) or not 0 <= code <= 31 for code in codes) or list(codes) != sorted(set(codes)):
        raise DatasheetError(f"codes {codes} must be rising whole numbers from 0 to 31")
    return codes


def row_benches():
    """Benches of the sign-off configuration that its rows use and that exist, in the rows' order."""
    config = table.load_config(MAIN_CONFIG)
    defined = {bench["name"] for bench in config.benches}
    names = []
    for row in config.rows:
        bench = row["figure"].split(".")[0]
        if bench in defined and bench not in names:
            names.append(bench)
    return names


RUNS = (
    Run("rows", "rows", (CONFIG, "@rows", "-j", JOBS)),
    Run("rows", "core", (CORE_CONFIG, "core_dc", "-j", JOBS)),
    Run("sweeps", "sweeps", (CONFIG, "ac_sweep", "noise_sweep", "-j", 2)),
    Run("iip3", "iip3", (CONFIG, "twotone_code", "-j", JOBS)),
    Run("held", "held", (CONFIG, "twotone_held", "-D", "@held", "-j", JOBS)),
    Run("model", "model_codes", (CONFIG, "model_codes", "-D", "@codes")),
    Run("model", "model_held", (CONFIG, "model_held", "--corner", ",".join(CORNERS), "--samples", MODEL_SAMPLES,
                                "-D", "@held", "-j", JOBS)),
    Run("compression", "compression", (CONFIG, "twotone_power", "compression", "-D", "@held", "-j", JOBS)),
)
PARTS = tuple(dict.fromkeys(run.part for run in RUNS))


def run_named(name):
    return next(run for run in RUNS if run.name == name)


def read_run(name):
    """Values and printed text of a finished run."""
    run = run_named(name)
    if not (ROOT / run.log).is_file():
        raise DatasheetError(f"{run.log}: no such file, so run 'make datasheet-{run.part}' first")
    text = (ROOT / run.log).read_text(errors="replace")
    return records.read_values(ROOT / run.out / "spec" / "values.csv"), text


def command_text(name):
    """The signoff sim command of a run, as it was given."""
    path = ROOT / run_named(name).command_file
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the run's command is unknown")
    return path.read_text().strip()


def held_code():
    """The trim code of the typical corner, from the trim run."""
    values, _ = read_run("rows")
    found = [value for place, value in table.values_by_row(values).get("sheet_trim_code", [])
             if place.corner == "tt"]
    if len(found) != 1:
        raise DatasheetError(f"the trim run holds {len(found)} trim codes at tt, expected one")
    code = found[0]
    if code != round(code) or not 0 <= code <= 31:
        raise DatasheetError(f"trim code {code} at tt is not a code")
    return int(code)


def expand(arguments):
    """Arguments with the bench list, the codes and the held code filled in."""
    result = []
    for argument in arguments:
        if argument == "@rows":
            result += row_benches()
        elif argument == "@codes":
            result.append("codes=" + ",".join(str(code) for code in code_list()))
        elif argument == "@held":
            result.append(f"held_code={held_code()}")
        else:
            result.append(str(argument))
    return result


def run_part(part):
    if part == "model" and not (ROOT / MODEL_BENCH).is_file():
        raise DatasheetError(f"{MODEL_BENCH} does not exist, so the model's IIP3 can't be run")
    for run in (run for run in RUNS if run.part == part):
        arguments = expand(run.arguments)
        shutil.rmtree(ROOT / run.out, ignore_errors=True)
        (ROOT / run.command_file).unlink(missing_ok=True)
        print(f"datasheet: {part}: run {run.name}", flush=True)
        start = time.monotonic()
        text, status = records.run_signoff([*arguments, "--out", run.out], ROOT / run.log)
        print(f"datasheet: {part}: run {run.name} took {(time.monotonic() - start) / 60:.1f} min", flush=True)
        if status != 0:
            raise DatasheetError(f"signoff sim exited with {status}; see {run.log}")
        unmeasured = [line for line in text.splitlines() if re.match(r"^row \S+, not measured", line)]
        if unmeasured:
            raise DatasheetError(f"run {run.name} left a row out: {unmeasured[0]}")
        if not records.read_values(ROOT / run.out / "spec" / "values.csv"):
            raise DatasheetError(f"run {run.name} gave no values")
        (ROOT / run.command_file).write_text(shlex.join(["signoff", "sim", *arguments, "--out", str(run.out)]) + "\n")


# Figures from the runs

def sweep_figures():
    """{code: Sweep} with gain, S11 and NF, each code checked against the decks' own figures."""
    run = run_named("sweeps")
    sweeps = {}
    for code in SWEEP_CODES:
        ac_folder = ROOT / run.out / "spec" / "ac_sweep" / "tt"
        noise_folder = ROOT / run.out / "spec" / "noise_sweep" / "tt"
        ac = read_ac(ac_folder / f"ac_code{code}.txt")
        noise = read_noise(noise_folder / f"noise_code{code}.txt")
        if not np.array_equal(ac.frequency, noise.frequency):
            raise DatasheetError(f"code {code}: the ac and noise sweeps have different frequencies")
        sweep = Sweep(ac.frequency, ac.values | noise.values)

        # Compare with the figures that ngspice printed at 2.45 GHz
        names = {"gain_db": f"gain_db_code{code}", "s11_db": f"s11_db_code{code}"}
        printed = printed_figures((ac_folder / "run.log").read_text(errors="replace"), list(names.values()))
        printed_nf = f"nf_db_code{code}"
        printed |= printed_figures((noise_folder / "run.log").read_text(errors="replace"), [printed_nf])
        names["nf_db"] = printed_nf
        for figure, name in names.items():
            mine = value_at(sweep, figure, CHECK_FREQUENCY)
            if abs(mine - printed[name]) > CHECK_TOLERANCE_DB:
                raise DatasheetError(f"{figure} at code {code} is {mine:.4f} dB here and {printed[name]:.4f} dB "
                                     "in the deck")
        sweeps[code] = sweep
    return sweeps


def by_condition(values, rows, name, corner="tt"):
    """{series: {condition value: value}} of rows swept over one condition at one corner."""
    found = table.values_by_row(values)
    result = {}
    for series, row in rows.items():
        result[series] = {}
        for place, value in found.get(row, []):
            swept = place.condition(name)
            if place.corner != corner or swept is None or place.sample is not None:
                raise DatasheetError(f"row {row} has a value at {place}, not at one {name} at {corner}")
            if swept in result[series]:
                raise DatasheetError(f"row {row}: {name} {swept:g} comes twice")
            result[series][swept] = value
    return result


def by_code(values, rows, corner="tt"):
    """{product: {code: value}} of rows swept over code at one corner."""
    result = {}
    for product, swept in by_condition(values, rows, "code", corner).items():
        if any(code != round(code) for code in swept):
            raise DatasheetError(f"row {rows[product]}: a code is not a whole number")
        result[product] = {int(code): value for code, value in swept.items()}
    return result


def swept_list(rows, name, config_path=CONFIG):
    """The values of one condition that every row of a group sweeps, rising."""
    config = tomllib.loads((ROOT / config_path).read_text())
    lists = [tuple(row.get("at", {}).get(name, ())) for row in config.get("spec", [])
             if row["name"] in rows.values()]
    if len(lists) != len(rows) or len(set(lists)) != 1 or not lists[0]:
        raise DatasheetError(f"rows {', '.join(rows.values())} must each sweep the same {name} values")
    values = [float(value) for value in lists[0]]
    if values != sorted(set(values)):
        raise DatasheetError(f"{name} values {values} must be rising")
    return values


def power_series(values, rows, pins):
    """{series: [value at each input power]} at tt, checked against the configured powers."""
    swept = by_condition(values, rows, "pin")
    for series, found in swept.items():
        if sorted(found) != pins:
            raise DatasheetError(f"row {rows[series]}: input powers {sorted(found)}, expected {pins}")
    return {series: [found[pin] for pin in pins] for series, found in swept.items()}


def check_codes(swept, codes, what):
    for product, values in swept.items():
        if sorted(values) != list(codes):
            raise DatasheetError(f"{what}, {product} product: codes {sorted(values)}, expected {list(codes)}")


def at_corners(values, row, corners=CORNERS):
    """{corner: value} of a row with one value at each corner."""
    result = {}
    for place, value in table.values_by_row(values).get(row, []):
        if place.sample is not None or place.corner in result:
            raise DatasheetError(f"row {row} has more than one value at {place.corner}")
        result[place.corner] = value
    if missing := [corner for corner in corners if corner not in result]:
        raise DatasheetError(f"row {row} has no value at {', '.join(missing)}")
    return result


def model_code_figures(codes):
    """{product: {code: dBm}} that the model printed against code at tt."""
    log = ROOT / run_named("model_codes").out / "spec" / "model_codes" / "tt" / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    return model_codes_from_text(log.read_text(errors="replace"), codes)


def model_codes_from_text(text, codes):
    """{product: {code: dBm}} from the model's printed IIP3 of each product and of the lower of the two."""
    names = {(product, code): f"model_iip3{suffix}_dbm_code{code}"
             for product, suffix in (("low", "_low"), ("high", "_high"), ("both", "")) for code in codes}
    printed = printed_figures(text, list(names.values()))
    result = {"low": {}, "high": {}}
    for (product, code), name in names.items():
        if product != "both":
            result[product][code] = printed[name]
        elif abs(printed[name] - min(printed[names[("low", code)]], printed[names[("high", code)]])) > 1e-3:
            raise DatasheetError(f"{name} is not the lower of the two products")
    return result


def model_held_figures():
    """{corner: (nominal, lowest, mean, sigma)} of the model with the code held."""
    values, _ = read_run("model_held")
    rows = table.values_by_row(values)
    nominal = at_corners(values, "sheet_model_held_iip3")
    result = {}
    for corner in CORNERS:
        samples = [value for place, value in rows.get("sheet_model_held_iip3_mismatch", [])
                   if place.corner == corner and place.sample is not None]
        if len(samples) != MODEL_SAMPLES:
            raise DatasheetError(f"the model with the code held has {len(samples)} samples at {corner}, "
                                 f"expected {MODEL_SAMPLES}")
        result[corner] = (nominal[corner], min(samples), statistics.fmean(samples), statistics.stdev(samples))
    return result


def held_codes_printed(code):
    """Check that every held two-tone ran at the code."""
    run = run_named("held")
    for corner in CORNERS:
        log = ROOT / run.out / "spec" / "twotone_held" / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: no such file")
        printed = printed_figures(log.read_text(errors="replace"), ["held_code"])["held_code"]
        if printed != code:
            raise DatasheetError(f"the held two-tone at {corner} ran at code {printed:g}, not {code}")


def power_codes_printed(name, bench, code, pins):
    """Check that the runs of a power sweep ran at the code, one at each input power."""
    logs = sorted((ROOT / run_named(name).out / "spec" / bench).glob("tt*/command.log"))
    printed = [printed_figures(log.read_text(errors="replace"), ["held_code", "pin_dbm"]) for log in logs]
    if wrong := [log for log, figures in zip(logs, printed) if figures["held_code"] != code]:
        raise DatasheetError(f"{wrong[0]} ran at a code other than {code}")
    found = sorted(figures["pin_dbm"] for figures in printed)
    if found != pins:
        raise DatasheetError(f"the {bench} runs printed input powers {found}, expected {pins}")


# Documents

def conditions_text(conditions):
    units = {"temp": " C", "vdd": " V"}
    words = {"temp": "", "vdd": ""}
    parts = []
    for name, value in conditions.items():
        values = value if isinstance(value, list) else [value]
        parts.append(" and ".join(f"{words.get(name, name + ' ')}{item:g}{units.get(name, '')}" for item in values))
    return ", ".join(parts)


def figure(value, digits=2):
    return f"{value:.{digits}f}"


def write_record(path, command, runs, rows):
    """The plotted numbers as CSV, after comment lines naming the generator and each run's command."""
    with open(ROOT / path, "w", newline="") as stream:
        stream.write(f"# Generated by `{command}` (benches/datasheet.py) from the runs in {OUT}, "
                     "so edit the generator and not this file\n")
        for name in runs:
            stream.write(f"# Run {name}: {command_text(name)}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["plot", "series", "x", "x_unit", "y", "y_unit", "source", "run"])
        writer.writerows(rows)


def check_picture(path):
    size = (ROOT / path).stat().st_size
    if size > MAX_PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {MAX_PLOT_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)", flush=True)


def write(without_model=False):
    from benches import datasheet_plots as plots

    command = "make datasheet-write DATASHEET_OPTIONS=--without-model" if without_model else "make datasheet"
    limits = {row["name"]: row for row in table.load_config(MAIN_CONFIG).rows}
    pending = table.read_pending(ROOT / PENDING)

    # Read every run
    print("datasheet: reading the runs", flush=True)
    row_values, row_text = read_run("rows")
    core_values, core_text = read_run("core")
    sweep_values, sweep_text = read_run("sweeps")
    code_values, code_text = read_run("iip3")
    held_values, held_text = read_run("held")
    compression_values, compression_text = read_run("compression")
    source = table.source_words(row_values, row_text, MAIN_CONFIG)
    sweep_source = table.source_words(sweep_values, sweep_text, CONFIG)
    code_source = table.source_words(code_values, code_text, CONFIG)
    held_source = table.source_words(held_values, held_text, CONFIG)
    core_source = table.source_words(core_values, core_text, CORE_CONFIG)
    compression_source = table.source_words(compression_values, compression_text, CONFIG)

    sweeps = sweep_figures()
    codes = code_list()
    transistor = by_code(code_values, CODE_ROWS)
    check_codes(transistor, codes, "two-tone against code")
    code = held_code()
    held_codes_printed(code)
    trim_codes = at_corners(row_values, "sheet_trim_code")
    trimmed = {product: at_corners(row_values, row) for product, row in TRIM_ROWS.items()}
    held = {product: at_corners(held_values, row) for product, row in HELD_ROWS.items()}

    # IIP3 against input power and the compression point, at the held code
    power_pins = swept_list(POWER_ROWS, "pin")
    compression_pins = swept_list(COMPRESSION_ROWS, "pin")
    power_codes_printed("compression", "twotone_power", code, power_pins)
    power_codes_printed("compression", "compression", code, compression_pins)
    levels = power_series(compression_values, POWER_ROWS, power_pins)
    im3_slopes = {product: power.slopes(power_pins, levels[f"im3_{product}"]) for product in ("low", "high")}
    fund_slopes = {product: power.slopes(power_pins, levels[f"fund_{product}"]) for product in ("low", "high")}
    gains = power_series(compression_values, COMPRESSION_ROWS, compression_pins)
    compression_dbm = power.compression_point(compression_pins, gains["gain"])
    late_dbm = power.compression_point(compression_pins, gains["late"])
    drift = max(abs(whole - late) for whole, late in zip(gains["gain"], gains["late"]))
    if without_model:
        model, model_held = None, None
        print("datasheet: the model's figures are left open (--without-model)", flush=True)
    else:
        model = model_code_figures(codes)
        model_held = model_held_figures()

    # Draw the plots
    (ROOT / FIGURES).mkdir(parents=True, exist_ok=True)
    note = f"tt, 1.2 V, 27 C, {sweep_source}"
    plots.gain_nf(ROOT / FIGURES / "gain_nf.png", sweeps, limits["gain"]["min"], limits["nf"]["max"], note)
    plots.s11(ROOT / FIGURES / "s11.png", sweeps, limits["s11"]["max"], note)
    plots.iip3_code(ROOT / FIGURES / "iip3_code.png", transistor, model, code,
                    f"tt, 1.2 V, 27 C, untrimmed, transistors with the {code_source}")
    power_note = f"tt, 1.2 V, 27 C, code {code} held, {compression_source}"
    plots.iip3_power(ROOT / FIGURES / "iip3_power.png", power_pins, levels, power_note)
    plots.compression(ROOT / FIGURES / "compression.png", compression_pins, gains["gain"], compression_dbm,
                      f"tt, 1.2 V, 27 C, code {code} held, one tone at 2.45 GHz, {compression_source}")
    for name in ("gain_nf.png", "s11.png", "iip3_code.png", "iip3_power.png", "compression.png"):
        check_picture(FIGURES / name)
    if not (ROOT / LAYOUT_PICTURE).is_file():
        raise DatasheetError(f"{LAYOUT_PICTURE} is missing; run make layout-png")
    shutil.copyfile(ROOT / LAYOUT_PICTURE, ROOT / FIGURES / LAYOUT_PICTURE.name)

    # Record every plotted number
    sweep_run = command_text("sweeps")
    record = []
    for sweep_code, sweep in sweeps.items():
        for name, unit in (("gain_db", "dB"), ("nf_db", "dB"), ("s11_db", "dB")):
            plot = "s11" if name == "s11_db" else "gain_nf"
            for frequency, value in zip(sweep.frequency, sweep.values[name]):
                record.append((plot, f"{name.removesuffix('_db')} code {sweep_code}", f"{frequency:.6g}", "Hz",
                               f"{value:.4f}", unit, sweep_source, "sweeps"))
    for product, values in transistor.items():
        for swept, value in sorted(values.items()):
            record.append(("iip3_code", f"iip3 {product} transistors", swept, "code", f"{value:.4f}", "dBm",
                           code_source, "iip3"))
    if model is not None:
        for product, values in model.items():
            for swept, value in sorted(values.items()):
                record.append(("iip3_code", f"iip3 {product} model", swept, "code", f"{value:.4f}", "dBm",
                               "model", "model_codes"))
    for series, values in levels.items():
        unit = "dBm" if series.startswith("iip3") else "dB"
        for pin, value in zip(power_pins, values):
            record.append(("iip3_power", series.replace("_", " "), f"{pin:g}", "dBm", f"{value:.4f}", unit,
                           compression_source, "compression"))
    for series, values in gains.items():
        for pin, value in zip(compression_pins, values):
            record.append(("compression", "gain" if series == "gain" else "gain, last 40 ns", f"{pin:g}", "dBm",
                           f"{value:.4f}", "dB", compression_source, "compression"))
    write_record(RECORD, command, ["sweeps", "iip3", "compression"]
                 + ([] if model is None else ["model_codes"]), record)
    print(f"wrote {RECORD} ({len(record)} points)", flush=True)

    # Fill the generated blocks of the datasheet
    main_config = table.load_config(MAIN_CONFIG)
    core_config = table.load_config(CORE_CONFIG)
    spec = table.spec_rows(main_config, row_values, row_text, pending, source)
    spec += table.spec_rows(core_config, core_values, core_text, pending, core_source)
    open_rows = [row.name for row in spec if row.status == "open"]
    notes = [
        f"This table is generated by `{command}` from two runs of `make datasheet-rows`:",
        "",
        f"    {command_text('rows')}",
        f"    {command_text('core')}",
        "",
        f"Every figure comes from the {records.netlist_words(table.circuit_values(row_values), row_text, records.library_cells(ROOT / CONFIG))}, "
        "with the fingers of each drawn PCell merged into one instance (layout/merge_fingers.py). "
        "Each cell holds the worst value at that corner, and the status is the one that `signoff sim` printed "
        "for the row over its corners. It prints the rows of signoff/lna.toml as met on the schematic, because "
        "that configuration also simulates the other blocks from their schematics.",
    ]
    grouped = {}
    for row in main_config.rows + core_config.rows:
        if "at" in row and row["name"] not in open_rows:
            grouped.setdefault(conditions_text(row["at"]), []).append(row["name"])
    for words, names in grouped.items():
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        notes[-1] += (f" {'Rows' if len(names) > 1 else 'Row'} {listed} {'run' if len(names) > 1 else 'runs'} at "
                      f"{words} with each corner's process and supply.")
    if open_rows:
        notes += ["", "Open rows have no figure yet:", ""]
        notes += [f"- {name}: {pending[f'{config}:spec:{name}']}"
                  for name in open_rows for config in (main_config.name, core_config.name)
                  if f"{config}:spec:{name}" in pending]
    rows_block = table.rows_markdown(spec, CORNERS) + "\n\n" + "\n".join(notes)

    linearity = [
        (corner, f"{trim_codes[corner]:.0f}", figure(trimmed["low"][corner]), figure(trimmed["high"][corner]),
         figure(held["low"][corner]), figure(held["high"][corner]),
         "open" if model_held is None else figure(model_held[corner][0]),
         "open" if model_held is None else figure(model_held[corner][1]))
        for corner in CORNERS]
    linearity_block = "\n".join([
        records.markdown_table(
            ["Corner", "Trim code", "Trimmed, 2f1-f2", "Trimmed, 2f2-f1", f"Code {code}, 2f1-f2",
             f"Code {code}, 2f2-f1", f"Code {code}, model", f"Code {code}, model, lowest of {MODEL_SAMPLES} samples"],
            linearity),
        "",
        f"All figures are IIP3 in dBm. The trimmed columns come from `{command_text('rows')}` "
        f"(the twotone bench, {source}). The code {code} columns come from `{command_text('held')}` "
        f"with the fine two-tone ({held_source})"
        + ("." if model_held is None else f" and from `{command_text('model_held')}` (model)."),
    ])

    sweep_rows = [(sweep_code, figure(value_at(sweep, "gain_db", CHECK_FREQUENCY)),
                   figure(value_at(sweep, "nf_db", CHECK_FREQUENCY)),
                   figure(band_worst(sweep, "s11_db", *BAND), 1)) for sweep_code, sweep in sweeps.items()]
    sweep_block = "\n".join([
        records.markdown_table(["Code", "Gain at 2.45 GHz (dB)", "NF at 2.45 GHz (dB)",
                                "Worst S11, 2.40 to 2.50 GHz (dB)"], sweep_rows),
        "",
        f"These figures and the plots come from `{sweep_run}` at tt ({sweep_source}).",
    ])

    power_rows = [(corner, figure(at_corners(row_values, "sheet_idd_off")[corner], 3),
                   figure(at_corners(row_values, "power_down")[corner], 1),
                   figure(at_corners(row_values, "startup")[corner])) for corner in CORNERS]
    power_block = "\n".join([
        records.markdown_table(["Corner", "Supply current with en low (uA)", "Isolation with en low (dB)",
                                "Start-up (us)"], power_rows),
        "",
        f"From `{command_text('rows')}` (startup and function benches, {source}).",
    ])

    iip3_block = (f"The transistor points come from `{command_text('iip3')}` ({code_source}), one coarse two-tone "
                  "a code. ")
    if model is None:
        iip3_block += (f"The model's points are open, because this file was written by `{command}` before "
                       f"{MODEL_BENCH} existed.")
    else:
        iip3_block += f"The model's points come from `{command_text('model_codes')}` (model)."

    power_rows = []
    for index, pin in enumerate(power_pins):
        slope_cells = [figure(im3_slopes[product][index]) if index < len(power_pins) - 1 else ""
                       for product in ("low", "high")]
        power_rows.append((f"{pin:g}", figure(levels["fund_low"][index]), figure(levels["im3_low"][index]),
                           slope_cells[0], figure(levels["iip3_low"][index]), figure(levels["im3_high"][index]),
                           slope_cells[1], figure(levels["iip3_high"][index])))
    fund_range = [min(min(values) for values in fund_slopes.values()),
                  max(max(values) for values in fund_slopes.values())]
    compression_rows = [(f"{pin:g}", figure(whole), figure(late))
                        for pin, whole, late in zip(compression_pins, gains["gain"], gains["late"])]
    compression_block = "\n".join([
        records.markdown_table(
            ["Input power a tone (dBm)", "f1 out (dBV)", "2f1-f2 out (dBV)", "2f1-f2 slope to the next point",
             "IIP3, 2f1-f2 (dBm)", "2f2-f1 out (dBV)", "2f2-f1 slope to the next point", "IIP3, 2f2-f1 (dBm)"],
            power_rows),
        "",
        f"The two-tones and the one-tone gains below come from `{command_text('compression')}` "
        f"({compression_source}), one fine transient at each input power with code {code} held at tt. Output "
        "levels are the amplitudes at rfout in dB of 1 V. Each slope is the change of the product's level over the "
        "change of input power to the next point. Over the same steps the fundamentals rise by "
        f"{figure(fund_range[0])} to {figure(fund_range[1])} dB a dB.",
        "",
        records.markdown_table(["Input power (dBm)", "Gain, 20 to 120 ns (dB)", "Gain, 80 to 120 ns (dB)"],
                               compression_rows),
        "",
        f"The input 1 dB compression point at tt with code {code} held is {figure(compression_dbm, 1)} dBm of "
        f"available power, where the gain has fallen 1 dB below its value at {compression_pins[0]:g} dBm "
        f"(interpolated in dB between the two points around it). From the last 40 ns alone it is "
        f"{figure(late_dbm, 1)} dBm, and the two windows differ by at most {figure(drift)} dB at any point.",
    ])

    text = (ROOT / DOC).read_text()
    for name, content in (("rows", rows_block), ("linearity", linearity_block), ("sweeps", sweep_block),
                          ("power", power_block), ("iip3", iip3_block), ("compression", compression_block)):
        text = table.replace_block(text, name, content)
    (ROOT / DOC).write_text(text)
    print(f"wrote {DOC}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run parts of the datasheet through signoff sim")
    run.add_argument("parts", nargs="+", choices=PARTS)
    write_command = commands.add_parser("write", help="write the plots, the record and the tables from the runs")
    write_command.add_argument("--without-model", action="store_true",
                               help="leave the model's figures open, before the model's bench exists")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            for part in args.parts:
                run_part(part)
        else:
            write(without_model=args.without_model)
    except (DatasheetError, records.RecordError, power.PowerError) as error:
        print(f"datasheet FAILED: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
