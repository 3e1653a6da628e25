# LNA datasheet

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import datasheet_tones as power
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
SWEEP_ROWS = {"gain": "sheet_sweep_gain", "nf": "sheet_sweep_nf"}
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
    codes = swept_list(CODE_ROWS, "code", config_path)
    if any(code != round(code) or not 0 <= code <= 31 for code in codes):
        raise DatasheetError(f"codes {codes} must be whole numbers from 0 to 31")
    return [int(code) for code in codes]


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


def row_corners(rows, config_path=CONFIG):
    """The corners of a group of rows, the same for each."""
    config = table.load_config(config_path)
    lists = {table.row_corners(row, config) for row in config.rows if row["name"] in rows.values()}
    if len(lists) != 1:
        raise DatasheetError(f"rows {', '.join(rows.values())} must each have the same corners")
    return list(lists.pop())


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
    Run("sweeps", "sweeps", (CONFIG, "ac_sweep", "noise_sweep", "-j", JOBS)),
    Run("iip3", "iip3", (CONFIG, "twotone_code", "-j", JOBS)),
    Run("held", "held", (CONFIG, "twotone_held", "-D", "@held", "-j", JOBS)),
    Run("model", "model_codes", (CONFIG, "model_codes", "-D", "@codes")),
    Run("model", "model_held", (CONFIG, "model_held", "--corner", ",".join(CORNERS), "--samples", MODEL_SAMPLES,
                                "-D", "@held", "-j", JOBS)),
    Run("compression", "compression", (CONFIG, "twotone_power", "compression", "-D", "@trimmed", "-j", JOBS)),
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


def command_options(command):
    """The corners, --at sweeps and samples that a signoff sim command gave in place of the rows' own."""
    words = shlex.split(command)
    corners, sweeps, samples = None, {}, None
    for option, value in zip(words, words[1:]):
        if option == "--corner":
            corners = value.split(",")
        elif option == "--samples":
            samples = int(value)
        elif option == "--at":
            name, _, values = value.partition("=")
            try:
                sweeps[name] = [float(item) for item in values.split(",")]
            except ValueError:
                raise DatasheetError(f"--at {value} in {command!r} is not a list of numbers") from None
    return corners, sweeps, samples


def run_corners(name, rows, config_path=CONFIG):
    return command_options(command_text(name))[0] or row_corners(rows, config_path)


def run_sweep(name, rows, condition):
    """The values of a condition that a run swept, from its --at or else from its rows."""
    return command_options(command_text(name))[1].get(condition) or swept_list(rows, condition)


def trim_codes():
    """{corner: (code, clipped)} that the twotone bench of the rows run chose at 1.2 V and 27 C."""
    values, _ = read_run("rows")
    codes = at_corners(values, "sheet_trim_code", run_corners("rows", {"code": "sheet_trim_code"}))
    clipped = at_corners(values, "trim_inside", list(codes))
    result = {}
    for corner, code in codes.items():
        if code != round(code) or not 0 <= code <= 31 or clipped[corner] not in (0, 1):
            raise DatasheetError(f"trim code {code:g} (clipped {clipped[corner]:g}) at {corner} is not a code")
        result[corner] = (int(code), bool(clipped[corner]))
    return result


def held_code():
    codes = trim_codes()
    if "tt" not in codes:
        raise DatasheetError("the rows run has no trim code at tt")
    return codes["tt"][0]


def expand(arguments):
    """Arguments with the bench list and the codes filled in."""
    result = []
    for argument in arguments:
        if argument == "@rows":
            result += row_benches()
        elif argument == "@codes":
            result.append("codes=" + ",".join(str(code) for code in code_list()))
        elif argument == "@held":
            result.append(f"held_code={held_code()}")
        elif argument == "@trimmed":
            result.append("trim_codes=" + ",".join(f"{corner}:{code}" for corner, (code, _) in trim_codes().items()))
        else:
            result.append(str(argument))
    return result


def run_part(part, options=()):
    for run in (run for run in RUNS if run.part == part):
        arguments = expand(run.arguments) + list(options)
        shutil.rmtree(ROOT / run.out, ignore_errors=True)
        (ROOT / run.command_file).unlink(missing_ok=True)
        print(f"datasheet: {part}: run {run.name}", flush=True)
        start = time.monotonic()
        text, status = records.run_signoff([*arguments, "--out", run.out], ROOT / run.log)
        print(f"datasheet: {part}: run {run.name} took {(time.monotonic() - start) / 60:.1f} min", flush=True)
        unmeasured = [line for line in text.splitlines() if re.match(r"^row \S+, not measured", line)]
        if unmeasured:
            raise DatasheetError(f"run {run.name} left a row out: {unmeasured[0]}")

        # signoff sim exits with 1 where a row is missed, and the datasheet lists that miss
        missed = [line.split(",")[0] for line in text.splitlines() if re.match(r"^row \S+, missed", line)]
        if status != 0 and not (status == 1 and missed):
            raise DatasheetError(f"signoff sim exited with {status}; see {run.log}")
        if missed:
            print(f"datasheet: {part}: run {run.name} missed {', '.join(missed)}", flush=True)
        if not records.read_values(ROOT / run.out / "spec" / "values.csv"):
            raise DatasheetError(f"run {run.name} gave no values")
        (ROOT / run.command_file).write_text(shlex.join(["signoff", "sim", *arguments, "--out", str(run.out)]) + "\n")


# Figures from the runs

def sweep_figures():
    """{corner: {code: Sweep}} with gain, S11 and NF, each checked against the decks' own figures."""
    run = run_named("sweeps")
    result = {}
    for corner in run_corners("sweeps", SWEEP_ROWS):
        result[corner] = {}
        for code in SWEEP_CODES:
            ac_folder = ROOT / run.out / "spec" / "ac_sweep" / corner
            noise_folder = ROOT / run.out / "spec" / "noise_sweep" / corner
            ac = read_ac(ac_folder / f"ac_code{code}.txt")
            noise = read_noise(noise_folder / f"noise_code{code}.txt")
            if not np.array_equal(ac.frequency, noise.frequency):
                raise DatasheetError(f"{corner}, code {code}: the ac and noise sweeps have different frequencies")
            sweep = Sweep(ac.frequency, ac.values | noise.values)

            # Compare with the figures that ngspice printed at 2.45 GHz
            names = {"gain_db": f"gain_db_code{code}", "s11_db": f"s11_db_code{code}", "nf_db": f"nf_db_code{code}"}
            printed = printed_figures((ac_folder / "run.log").read_text(errors="replace"),
                                      [names["gain_db"], names["s11_db"]])
            printed |= printed_figures((noise_folder / "run.log").read_text(errors="replace"), [names["nf_db"]])
            for figure_name, name in names.items():
                mine = value_at(sweep, figure_name, CHECK_FREQUENCY)
                if abs(mine - printed[name]) > CHECK_TOLERANCE_DB:
                    raise DatasheetError(f"{figure_name} at {corner}, code {code} is {mine:.4f} dB here and "
                                         f"{printed[name]:.4f} dB in the deck")
            result[corner][code] = sweep
    return result


def by_condition(values, rows, name, corners):
    """{corner: {series: {condition value: value}}} of rows swept over one condition."""
    found = table.values_by_row(values)
    result = {corner: {series: {} for series in rows} for corner in corners}
    for series, row in rows.items():
        for place, value in found.get(row, []):
            swept = place.condition(name)
            if place.corner not in result or swept is None or place.sample is not None:
                raise DatasheetError(f"row {row} has a value at {place}, not at one {name} at {', '.join(corners)}")
            if swept in result[place.corner][series]:
                raise DatasheetError(f"row {row}: {name} {swept:g} comes twice at {place.corner}")
            result[place.corner][series][swept] = value
    return result


def power_series(values, rows, pins, corners):
    """{corner: {series: [value at each input power]}}, checked against the powers asked for."""
    result = {}
    for corner, swept in by_condition(values, rows, "pin", corners).items():
        for series, found in swept.items():
            if sorted(found) != pins:
                raise DatasheetError(f"row {rows[series]} at {corner}: input powers {sorted(found)}, expected {pins}")
        result[corner] = {series: [found[pin] for pin in pins] for series, found in swept.items()}
    return result


def at_corners(values, row, corners):
    """{corner: value} of a row with one nominal value at each corner, leaving out its samples."""
    result = {}
    for place, value in table.values_by_row(values).get(row, []):
        if place.sample is not None:
            continue
        if place.corner in result:
            raise DatasheetError(f"row {row} has more than one value at {place.corner}")
        result[place.corner] = value
    if missing := [corner for corner in corners if corner not in result]:
        raise DatasheetError(f"row {row} has no value at {', '.join(missing)}")
    return {corner: result[corner] for corner in corners}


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


def model_held_figures(corners):
    """{corner: (nominal, lowest of the samples)} of the model with the code held."""
    values, _ = read_run("model_held")
    rows = table.values_by_row(values)
    nominal = at_corners(values, "sheet_model_held_iip3", corners)
    count = command_options(command_text("model_held"))[2]
    result = {}
    for corner in corners:
        samples = [value for place, value in rows.get("sheet_model_held_iip3_mismatch", [])
                   if place.corner == corner and place.sample is not None]
        if len(samples) != count:
            raise DatasheetError(f"the model with the code held has {len(samples)} samples at {corner}, "
                                 f"expected {count}")
        result[corner] = (nominal[corner], min(samples))
    return result


def codes_printed(run_name, bench, codes, pins=None):
    """Check that every run of a bench printed its corner's code, and the input powers asked for."""
    for corner, code in codes.items():
        logs = sorted((ROOT / run_named(run_name).out / "spec" / bench).glob(f"{corner}*/command.log"))
        logs = [log for log in logs if log.parent.name == corner or log.parent.name.startswith(f"{corner}_")]
        if not logs:
            raise DatasheetError(f"the {bench} runs at {corner} left no command.log")
        printed = [printed_figures(log.read_text(errors="replace"), ["held_code"] + (["pin_dbm"] if pins else []))
                   for log in logs]
        if wrong := [log for log, figures in zip(logs, printed) if figures["held_code"] != code]:
            raise DatasheetError(f"{wrong[0]} ran at a code other than {code}")
        if pins and sorted(figures["pin_dbm"] for figures in printed) != pins:
            raise DatasheetError(f"the {bench} runs at {corner} printed input powers "
                                 f"{sorted(figures['pin_dbm'] for figures in printed)}, expected {pins}")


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


def code_words(code, clipped):
    return f"{code} (clipped)" if clipped else str(code)


def caption(run_names, source):
    """The sentence under a plot that names its runs and its netlists."""
    commands = " and ".join(f"`{command_text(name)}`" for name in run_names)
    return f"come from {commands}, on the {source} with the other blocks as transistors."


def write_record(path, runs, rows):
    """The plotted numbers as CSV, after comment lines naming the generator and each run's command."""
    with open(ROOT / path, "w", newline="") as stream:
        stream.write(f"# Generated by `make datasheet` (benches/datasheet.py) from the runs in {OUT}, "
                     "so edit the generator and not this file\n")
        for name in runs:
            stream.write(f"# Run {name}: {command_text(name)}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["plot", "series", "x", "x_unit", "y", "y_unit", "corner", "run"])
        writer.writerows(rows)


def check_picture(path):
    size = (ROOT / path).stat().st_size
    if size > MAX_PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {MAX_PLOT_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)", flush=True)


def spec_block(row_values, row_text, core_values, core_text, source, core_source):
    main_config = table.load_config(MAIN_CONFIG)
    core_config = table.load_config(CORE_CONFIG)
    pending = table.read_pending(ROOT / PENDING)
    corners = command_options(command_text("rows"))[0]
    spec = table.spec_rows(main_config, row_values, row_text, pending, source, corners)
    spec += table.spec_rows(core_config, core_values, core_text, pending, core_source,
                            command_options(command_text("core"))[0])
    notes = [
        "This table is generated by `make datasheet` from the two runs of its rows part:",
        "",
        f"    {command_text('rows')}",
        f"    {command_text('core')}",
        "",
        f"Every figure comes from the {records.netlist_words(table.circuit_values(row_values), row_text, records.library_cells(ROOT / CONFIG))}, "
        "with the fingers of each drawn PCell merged into one instance (layout/merge_fingers.py). "
        "Each cell holds the worst value at that corner, and the status is the one that `signoff sim` printed "
        "for the row over its corners. It prints the rows of signoff/lna.toml as met or missed on the schematic, "
        "because that configuration also simulates the other blocks from their schematics.",
    ]
    grouped = {}
    for row in main_config.rows + core_config.rows:
        if "at" in row:
            grouped.setdefault(conditions_text(row["at"]), []).append(row["name"])
    for words, names in grouped.items():
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        notes[-1] += (f" {'Rows' if len(names) > 1 else 'Row'} {listed} {'run' if len(names) > 1 else 'runs'} at "
                      f"{words} with each corner's process and supply.")
    pending_rows = [row for row in spec if row.pending]
    if pending_rows:
        notes += ["", "Rows marked pending stand in signoff/pending, the list of open items of the sign-off, "
                  "with these reasons:", ""]
        notes += [f"- {row.name}: {row.pending}" for row in pending_rows]
    return table.rows_markdown(spec, corners or CORNERS) + "\n\n" + "\n".join(notes)


def write():
    from benches import datasheet_plots as plots

    limits = {row["name"]: row for row in table.load_config(MAIN_CONFIG).rows}

    # Read every run
    print("datasheet: reading the runs", flush=True)
    row_values, row_text = read_run("rows")
    core_values, core_text = read_run("core")
    sources = {name: table.source_words(*read_run(name), CORE_CONFIG if name == "core" else CONFIG)
               for name in ("rows", "core", "sweeps", "iip3", "held", "compression")}
    source = sources["rows"]
    if len(set(sources.values())) != 1:
        raise DatasheetError(f"the runs simulated different netlists: {sources}")

    # Trim codes, and IIP3 trimmed and held
    trims = trim_codes()
    corners = list(trims)
    code = held_code()
    trimmed = {product: at_corners(row_values, row, corners) for product, row in TRIM_ROWS.items()}
    held_values, _ = read_run("held")
    held_corners = run_corners("held", HELD_ROWS)
    codes_printed("held", "twotone_held", {corner: code for corner in held_corners})
    held = {product: at_corners(held_values, row, held_corners) for product, row in HELD_ROWS.items()}
    for product in held:
        if "tt" not in held[product]:
            held[product]["tt"] = trimmed[product]["tt"]
    model_held = model_held_figures(corners)
    model_samples = command_options(command_text("model_held"))[2]

    # IIP3 against code at tt, transistors and model
    code_values, _ = read_run("iip3")
    codes = [int(value) for value in run_sweep("iip3", CODE_ROWS, "code")]
    transistor = {product: {int(swept): value for swept, value in found.items()}
                  for product, found in by_condition(code_values, CODE_ROWS, "code", ["tt"])["tt"].items()}
    for product, found in transistor.items():
        if sorted(found) != codes:
            raise DatasheetError(f"two-tone against code, {product} product: codes {sorted(found)}, expected {codes}")
    model_log = ROOT / run_named("model_codes").out / "spec" / "model_codes" / "tt" / "command.log"
    if not model_log.is_file():
        raise DatasheetError(f"{model_log}: no such file")
    model = model_codes_from_text(model_log.read_text(errors="replace"), code_list())

    # IIP3 against input power and the compression point, at each corner's trim code
    compression_values, _ = read_run("compression")
    power_corners = run_corners("compression", POWER_ROWS)
    power_codes = {corner: trims[corner][0] for corner in power_corners}
    power_pins = run_sweep("compression", POWER_ROWS, "pin")
    compression_pins = run_sweep("compression", COMPRESSION_ROWS, "pin")
    codes_printed("compression", "twotone_power", power_codes, power_pins)
    codes_printed("compression", "compression", power_codes, compression_pins)
    levels = power_series(compression_values, POWER_ROWS, power_pins, power_corners)
    gains = power_series(compression_values, COMPRESSION_ROWS, compression_pins, power_corners)
    im3_slopes = {corner: {product: power.slopes(power_pins, levels[corner][f"im3_{product}"])
                           for product in ("low", "high")} for corner in power_corners}
    fund_slopes = [slope for corner in power_corners for product in ("low", "high")
                   for slope in power.slopes(power_pins, levels[corner][f"fund_{product}"])]
    compression_dbm = {corner: (power.compression_point(compression_pins, gains[corner]["gain"]),
                                power.compression_point(compression_pins, gains[corner]["late"]))
                       for corner in power_corners}
    drift = max(abs(whole - late) for corner in power_corners
                for whole, late in zip(gains[corner]["gain"], gains[corner]["late"]))

    # Draw the plots
    sweeps = sweep_figures()
    (ROOT / FIGURES).mkdir(parents=True, exist_ok=True)
    plots.gain_nf(ROOT / FIGURES / "gain_nf.png", sweeps, limits["gain"]["min"], limits["nf"]["max"],
                  [command_text("sweeps")])
    plots.s11(ROOT / FIGURES / "s11.png", sweeps, limits["s11"]["max"], [command_text("sweeps")])
    trimmed_points = {corner: (trims[corner][0], trimmed["low"][corner], trimmed["high"][corner]) for corner in corners}
    held_points = {corner: (held["low"][corner], held["high"][corner]) for corner in held["low"]}
    plots.iip3_code(ROOT / FIGURES / "iip3_code.png", transistor, model, trimmed_points, code, held_points,
                    [command_text(name) for name in ("iip3", "model_codes", "rows", "held")])
    plots.iip3_power(ROOT / FIGURES / "iip3_power.png", power_pins, levels, power_codes,
                     [command_text("compression")])
    plots.compression(ROOT / FIGURES / "compression.png", compression_pins, gains, compression_dbm, power_codes,
                      [command_text("compression")])
    for name in ("gain_nf.png", "s11.png", "iip3_code.png", "iip3_power.png", "compression.png"):
        check_picture(FIGURES / name)
    if not (ROOT / LAYOUT_PICTURE).is_file():
        raise DatasheetError(f"{LAYOUT_PICTURE} is missing; run make layout-png")
    shutil.copyfile(ROOT / LAYOUT_PICTURE, ROOT / FIGURES / LAYOUT_PICTURE.name)

    # Record every plotted number
    record = []
    for corner, by_code_sweep in sweeps.items():
        for sweep_code, sweep in by_code_sweep.items():
            for name in ("gain_db", "nf_db", "s11_db"):
                plot = "s11" if name == "s11_db" else "gain_nf"
                for frequency, value in zip(sweep.frequency, sweep.values[name]):
                    record.append((plot, f"{name.removesuffix('_db')} code {sweep_code}", f"{frequency:.6g}", "Hz",
                                   f"{value:.4f}", "dB", corner, "sweeps"))
    for product in ("low", "high"):
        for swept, value in sorted(transistor[product].items()):
            record.append(("iip3_code", f"iip3 {product} transistors", swept, "code", f"{value:.4f}", "dBm", "tt",
                           "iip3"))
        for swept, value in sorted(model[product].items()):
            record.append(("iip3_code", f"iip3 {product} model", swept, "code", f"{value:.4f}", "dBm", "tt",
                           "model_codes"))
        for corner, (trim_code, *_) in trimmed_points.items():
            record.append(("iip3_code", f"iip3 {product} trimmed", trim_code, "code",
                           f"{trimmed[product][corner]:.4f}", "dBm", corner, "rows"))
        for corner in held_points:
            record.append(("iip3_code", f"iip3 {product} held", code, "code", f"{held[product][corner]:.4f}", "dBm",
                           corner, "held" if corner in held_corners else "rows"))
    for corner in power_corners:
        for series, values in levels[corner].items():
            unit = "dBm" if series.startswith("iip3") else "dB"
            for pin, value in zip(power_pins, values):
                record.append(("iip3_power", series.replace("_", " "), f"{pin:g}", "dBm", f"{value:.4f}", unit,
                               corner, "compression"))
        for series, values in gains[corner].items():
            for pin, value in zip(compression_pins, values):
                record.append(("compression", "gain" if series == "gain" else "gain, last 40 ns", f"{pin:g}", "dBm",
                               f"{value:.4f}", "dB", corner, "compression"))
    write_record(RECORD, ["sweeps", "iip3", "model_codes", "rows", "held", "compression"], record)
    print(f"wrote {RECORD} ({len(record)} points)", flush=True)

    # Fill the generated blocks of the datasheet
    rows_block = spec_block(row_values, row_text, core_values, core_text, source, sources["core"])

    linearity = [
        (corner, code_words(*trims[corner]), figure(trimmed["low"][corner]), figure(trimmed["high"][corner]),
         figure(held["low"][corner]), figure(held["high"][corner]),
         figure(model_held[corner][0]), figure(model_held[corner][1]),
         figure(compression_dbm[corner][0], 1) if corner in compression_dbm else "not run")
        for corner in corners]
    linearity_block = "\n".join([
        records.markdown_table(
            ["Corner", "Trim code", "Trimmed, 2f1-f2", "Trimmed, 2f2-f1", f"Untrimmed (code {code}), 2f1-f2",
             f"Untrimmed (code {code}), 2f2-f1", f"Untrimmed (code {code}), model",
             f"Untrimmed (code {code}), model, lowest of {model_samples} samples", "Input 1 dB compression (dBm)"],
            linearity),
        "",
        f"All figures but the trim code are in dBm. The trim codes and the trimmed columns come from the twotone "
        f"bench of `{command_text('rows')}`, at the corner's process and supply and 27 C. The untrimmed columns "
        f"hold the typical corner's trim code {code} at every corner, as a part that skipped the trim would, and "
        f"come from `{command_text('held')}` at each corner's process, supply and temperature (at tt the held "
        f"code is the trimmed code, so they repeat the trimmed figures) and from `{command_text('model_held')}` "
        f"(model). The compression points come from `{command_text('compression')}` at each corner's own trim "
        f"code. Every transistor figure is on the {source} with the other blocks as transistors.",
    ])

    sweep_rows = [(corner, sweep_code, figure(value_at(sweep, "gain_db", CHECK_FREQUENCY)),
                   figure(value_at(sweep, "nf_db", CHECK_FREQUENCY)), figure(band_worst(sweep, "s11_db", *BAND), 1))
                  for corner, by_code_sweep in sweeps.items() for sweep_code, sweep in by_code_sweep.items()]
    sweep_block = "\n".join([
        records.markdown_table(["Corner", "Code", "Gain at 2.45 GHz (dB)", "NF at 2.45 GHz (dB)",
                                "Worst S11, 2.40 to 2.50 GHz (dB)"], sweep_rows),
        "",
        "![Gain and noise figure against frequency](datasheet/gain_nf.png)",
        "",
        "![S11 against frequency](datasheet/s11.png)",
        "",
        f"The table and both plots {caption(['sweeps'], source)}",
    ])

    power_rows = [(corner, figure(value, 3), figure(isolation, 1), figure(settle))
                  for corner, value, isolation, settle in zip(
                      corners, at_corners(row_values, "sheet_idd_off", corners).values(),
                      at_corners(row_values, "power_down", corners).values(),
                      at_corners(row_values, "startup", corners).values())]
    power_block = "\n".join([
        records.markdown_table(["Corner", "Supply current with en low (uA)", "Isolation with en low (dB)",
                                "Start-up (us)"], power_rows),
        "",
        f"From the startup and function benches of `{command_text('rows')}` ({source}).",
    ])

    iip3_block = "\n".join([
        "![IIP3 against code](datasheet/iip3_code.png)",
        "",
        f"The coarse two-tones at each code {caption(['iip3'], source)} The trimmed points come from the twotone "
        f"bench of `{command_text('rows')}`, and the held points from `{command_text('held')}`, on the same "
        f"netlists. The model's points come from `{command_text('model_codes')}` (model).",
    ])

    compression_parts = []
    for corner in power_corners:
        rows = []
        for index, pin in enumerate(power_pins):
            slope_cells = [figure(im3_slopes[corner][product][index]) if index < len(power_pins) - 1 else ""
                           for product in ("low", "high")]
            rows.append((f"{pin:g}", figure(levels[corner]["fund_low"][index]),
                         figure(levels[corner]["im3_low"][index]), slope_cells[0],
                         figure(levels[corner]["iip3_low"][index]), figure(levels[corner]["im3_high"][index]),
                         slope_cells[1], figure(levels[corner]["iip3_high"][index])))
        compression_parts += [
            f"At {corner}, code {code_words(*trims[corner])}:", "",
            records.markdown_table(
                ["Input power a tone (dBm)", "f1 out (dBV)", "2f1-f2 out (dBV)", "2f1-f2 slope to the next point",
                 "IIP3, 2f1-f2 (dBm)", "2f2-f1 out (dBV)", "2f2-f1 slope to the next point", "IIP3, 2f2-f1 (dBm)"],
                rows),
            ""]
    compression_rows = [(f"{pin:g}", *(figure(gains[corner][series][index]) for corner in power_corners
                                       for series in ("gain", "late")))
                        for index, pin in enumerate(compression_pins)]
    compression_block = "\n".join(compression_parts + [
        "Over the same steps the fundamentals rise by "
        f"{figure(min(fund_slopes))} to {figure(max(fund_slopes))} dB a dB.",
        "",
        records.markdown_table(["Input power (dBm)", *(f"Gain at {corner}, {window} (dB)" for corner in power_corners
                                                      for window in ("20 to 120 ns", "80 to 120 ns"))],
                               compression_rows),
        "",
        "The input 1 dB compression points, interpolated in dB between the two points around the crossing, are "
        + ", ".join(f"{figure(whole, 1)} dBm at {corner} ({figure(late, 1)} dBm from the last 40 ns)"
                    for corner, (whole, late) in compression_dbm.items())
        + f". The two windows differ by at most {figure(drift)} dB at any point.",
        "",
        "![IIP3 against input power](datasheet/iip3_power.png)",
        "",
        "![Gain against input power](datasheet/compression.png)",
        "",
        f"The tables and both plots {caption(['compression'], source)} Output levels are the amplitudes at "
        "rfout in dB of 1 V, one fine transient at each input power.",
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
    run.add_argument("--corner", help="these corners in place of each row's, for a shorter run")
    run.add_argument("--at", action="append", default=[], help="NAME=VALUES in place of the rows' own sweep")
    run.add_argument("--samples", help="this many mismatch samples in place of the rows' own")
    commands.add_parser("write", help="write the plots, the record and the tables from the runs")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            options = (["--corner", args.corner] if args.corner else []) + [word for at in args.at
                                                                             for word in ("--at", at)]
            options += ["--samples", args.samples] if args.samples else []
            for part in args.parts:
                run_part(part, options)
        else:
            write()
    except (DatasheetError, records.RecordError, power.PowerError) as error:
        print(f"datasheet FAILED: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
