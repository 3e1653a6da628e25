# Block benches at the crossings

import argparse
import shutil
import sys
import tomllib
from pathlib import Path

from benches import records

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ("dac_dc", "out_stage", "dc_loop", "startup", "ac", "noise", "stability", "function")
REFERENCE = ("tt", "ss_hot", "ff_cold")
REFERENCE_BENCHES = ("dac_dc", "out_stage", "startup", "ac")
JUDGED = ("gain", "s11", "nf", "stability", "startup", "function", "power_down", "dc_loop_margin")
TYPICAL_ONLY = ("power",)
ROW_TITLES = {
    "gain": "Gain from the matched input (dB)",
    "s11": "S11, 2.40 to 2.50 GHz (dB)",
    "nf": "Noise figure (dB)",
    "stability": "Smallest mu, 0.1 to 10 GHz",
    "startup": "Start-up (us)",
    "function": "Function, gain in a transient at code 14 (dB)",
    "power_down": "Isolation 200 ns after en falls (dB)",
    "dc_loop_margin": "Phase margin of the output bias loop (deg)",
    "power": "Supply power at code 31 (mW)",
}
BLOCK_FIGURES = (
    ("DAC and mirror cascode", "dac_dc", "dac_irep_code31", "Input replica current at code 31 (uA)"),
    ("DAC and mirror cascode", "dac_dc", "dac_vbn_code31", "Output stage's NMOS feed vbn at code 31 (uA)"),
    ("Bias filter and start-up", "startup", "startup", "Start-up (us)"),
    ("Bias filter and start-up", "startup", "m1_ratio_code31", "M1 current at code 31 over the startup bench's DAC formula"),
    ("Core and output stage", "ac", "gain_rfd", "Gain to rfd, worst code (dB)"),
    ("Core and output stage", "noise", "nf", "Noise figure, worst code (dB)"),
    ("Control logic in the macro", "function", "function", "Gain in a transient at code 14 (dB)"),
    ("Control logic in the macro", "startup", "idd_off", "Supply current with en low (uA)"),
)
DAC_LOW, DAC_HIGH = "dac_irep_code0", "dac_irep_code31"
MACRO_ROWS = ("pair_code0_ma", "pair_code31_ma", "pair_out_code0", "pair_stage_gain")
ALONE_ROWS = ("pair_alone_ma", "pair_alone_out", "pair_alone_gm", "pair_alone_open_loop", "pair_alone_loop_gain")
PAIR_ROWS = (*MACRO_ROWS, *ALONE_ROWS)
REFERENCE_ROWS = (DAC_LOW, DAC_HIGH, *PAIR_ROWS)


def own_corners(path):
    """The crossing corners that the configuration itself adds, in its order."""
    config = tomllib.loads(Path(path).read_text())
    corners = config.get("corner", [])
    if not corners:
        raise records.RecordError(f"{path} adds no [[corner]]")
    return corners


def passives(corner):
    parts = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    return parts.pop() if len(parts) == 1 else ", ".join(f"{part} {corner.get(part, 'typ')}" for part in ("res", "cap", "hbt"))


def by_place(values):
    """{(row, where): value}, refusing a row with two values at one place."""
    found = {}
    for value in values:
        key = (value.row, value.where)
        if key in found:
            raise records.RecordError(f"row {value.row} has two values at {value.where}")
        found[key] = value.value
    return found


def cell(value, status=""):
    number = f"{value:.4g}"
    return f"{number} {status}".strip()


def spec_table(names, results):
    rows = []
    for row in (*JUDGED, *TYPICAL_ONLY):
        line = [ROW_TITLES[row], ""]
        for name in names:
            values, row_lines = results[name]
            row_line = row_lines[row]
            line[1] = row_line.limit or line[1]
            if row in TYPICAL_ONLY:
                line.append(cell(values[(row, name)], "(tt only)"))
            else:
                line.append(cell(values[(row, name)], row_line.status))
        rows.append(line)
    return records.markdown_table(["Row", "Limit", *names], rows)


def block_table(names, results):
    rows = []
    for block, benches, row, title in BLOCK_FIGURES:
        rows.append([block, benches, title, *(cell(results[name][0][(row, name)]) for name in names)])
    return records.markdown_table(["Block", "Benches", "Figure", *names], rows)


def every_corner(names, results, reference):
    """The values of the reference corners and of each crossing, by (row, corner)."""
    values = dict(reference)
    for name in names:
        values |= {key: value for key, value in results[name][0].items() if key[1] == name}
    return values


def dac_table(names, values):
    """The DAC's replica current at codes 0 and 31 against tt, at the reference corners and each crossing."""
    typical = values[(DAC_HIGH, "tt")]
    rows = []
    for name in (*REFERENCE, *names):
        low, high = values[(DAC_LOW, name)], values[(DAC_HIGH, name)]
        rows.append((name, f"{low:.2f}", f"{high:.2f}", f"{100 * high / typical:.1f}", f"{high / low:.3f}"))
    return records.markdown_table(
        ["Corner", "Code 0 (uA)", "Code 31 (uA)", "Code 31 against tt (%)", "Code 31 over code 0"], rows)


def pair_table(names, values):
    """The output stage's current, output voltage and gain in the macro, at the reference corners and each crossing."""
    typical = values[("pair_code0_ma", "tt")]
    rows = []
    for name in (*REFERENCE, *names):
        low, high = values[("pair_code0_ma", name)], values[("pair_code31_ma", name)]
        rows.append((name, f"{low:.3f}", f"{high:.3f}", f"{100 * low / typical:.1f}",
                     f"{values[('pair_out_code0', name)]:.3f}", f"{values[('pair_stage_gain', name)]:.2f}"))
    return records.markdown_table(
        ["Corner", "Code 0 (mA)", "Code 31 (mA)", "Code 0 against tt (%)", "Output at code 0 (V)",
         "Stage gain, code 16 (dB)"], rows)


def alone_table(names, values):
    """The output stage alone on its ideal feed, at the reference corners and each crossing."""
    rows = []
    for name in (*REFERENCE, *names):
        rows.append((name, f"{values[('pair_alone_ma', name)]:.3f}", f"{values[('pair_alone_out', name)]:.3f}",
                     f"{values[('pair_alone_gm', name)]:.1f}", f"{values[('pair_alone_open_loop', name)]:.2f}",
                     f"{values[('pair_alone_loop_gain', name)]:.2f}"))
    return records.markdown_table(
        ["Corner", "Current (mA)", "Output (V)", "gm (mS)", "Open-loop gain", "Loop gain"], rows)


def pair_summary(names, values):
    corners = (*REFERENCE, *names)
    typical = values[("pair_code0_ma", "tt")]
    lowest = min(corners, key=lambda name: values[("pair_code0_ma", name)])
    gains = [values[("pair_stage_gain", name)] for name in corners]
    return (f"The pair's current in the macro is lowest at {lowest}, {values[('pair_code0_ma', lowest)]:.3f} mA, "
            f"{100 * values[('pair_code0_ma', lowest)] / typical:.1f}% of its {typical:.3f} mA at tt, and the "
            f"stage's gain runs from {min(gains):.2f} to {max(gains):.2f} dB over these corners.")


def alone_summary(names, values):
    corners = (*REFERENCE, *names)
    outputs = [values[("pair_alone_out", name)] for name in corners]
    loops = [values[("pair_alone_loop_gain", name)] for name in corners]
    return (f"Alone, the stage's output sits between {min(outputs):.3f} and {max(outputs):.3f} V, and its loop "
            f"gain runs from {min(loops):.2f} to {max(loops):.2f} over these corners.")


def document(corners, results, reference, netlist, command="make crossings"):
    names = [corner["name"] for corner in corners]
    values = every_corner(names, results, reference)
    typical, slow_hot = values[(DAC_HIGH, "tt")], values[(DAC_HIGH, "ss_hot")]
    slow_cold = values.get((DAC_HIGH, "ss_cold"))
    missed = [(ROW_TITLES[row], name) for row in JUDGED for name in names
              if results[name][1][row].status == "missed"]
    lines = [
        "# Crossings",
        "",
        "The locked corners pair the slow process with wcs passives, low supply and heat (ss_hot), and "
        "the fast process with bcs passives, high supply and cold (ff_cold). The specification's ranges "
        "also allow their crossings, so the shortest bench of each block runs once at the corners below. "
        "Slow and cold and fast and hot keep the passives of their process's locked corner, and the "
        "passives crossings keep that corner's supply and temperature.",
        "",
        records.markdown_table(
            ["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"],
            [(corner["name"], corner["process"], corner["vdd"], corner["temp"], passives(corner)) for corner in corners]),
        "",
        f"This file is generated by `{command}` (benches/crossings.py), so edit the generator and not "
        f"this file. Every figure comes from transistor simulations in ngspice on the {netlist}, run with "
        "`signoff sim` on benches/crossings.toml, which adds these corners to the sign-off configuration. "
        "The dac_dc and out_stage benches hold the DAC and the output stage alone, and the other benches the "
        "whole macro. The benches run once at each crossing, and the DAC, output stage, startup and ac benches "
        f"once more at {', '.join(REFERENCE)} for reference.",
        "",
        "## Judged rows",
        "",
        "Each row is judged by `signoff sim` against its limit at each crossing. The isolation after "
        "power-down (row power_down) and the output bias loop's phase margin (row dc_loop_margin) are the "
        "project's own rows in signoff/lna.toml, and the others are the specification's. Gain, noise figure "
        "and S11 are the worst of codes 0, 16 and 31. The start-up time follows the supply current, which "
        "carries the output stage's current, so it includes the settling of the output bias loop. The "
        "dc_loop bench opens that loop between the output and Xrdc in the whole macro. The specification "
        "holds supply power at tt only, so power is shown and not judged here.",
        "",
        spec_table(names, results),
        "",
    ]
    if missed:
        lines += ["Missed: " + "; ".join(f"{title} at {name}" for title, name in missed) + ".", ""]
    else:
        lines += ["Every row above was met at every crossing.", ""]
    lines += [
        "## Block figures",
        "",
        block_table(names, results),
        "",
        "## Output stage",
        "",
        "The stage's current is set by the NMOS replica Xmrn, which the DAC's fixed branch vbn feeds apart "
        "from the code. The PMOS gate follows the output at DC through Xrdc, so the output settles at vdd "
        "less the PMOS's source-gate voltage. In the macro the startup bench reads the current of the five "
        "NMOS PCells and the output voltage at codes 0 and 31, and the ac bench gives the stage's gain as "
        "the gain to rfout less the gain to rfd.",
        "",
        pair_table(names, values),
        "",
        pair_summary(names, values),
        "",
        "The out_stage bench runs the stage alone, with its NMOS replica fed 91 uA from an ideal source, rfd "
        "at vdd and the mixer load on rfout. Its gm is the current from rfd into the shorted output at "
        "2.45 GHz. The open-loop gain carries the feedback branch and the mixer load on the output, and the "
        "loop gain of the shunt feedback through Rfb adds rfd's impedance from Ld and the stage's own input.",
        "",
        alone_table(names, values),
        "",
        alone_summary(names, values),
        "",
        "## DAC mirror cascode",
        "",
        "The DAC's mirror cascode has its least headroom where the supply is low and the thresholds are "
        "high. If it leaves saturation, the reference current falls and every code's current falls with "
        "it. The dac_dc bench loads irep with two fingers of the input replica and vbn with an NMOS diode, "
        "and steps the code.",
        "",
        dac_table(names, values),
        "",
    ]
    if slow_cold is not None:
        lines += [
            f"At ss_cold the current at code 31 is {slow_cold:.2f} uA, {100 * slow_cold / typical:.1f}% of "
            f"its {typical:.2f} uA at tt, against {100 * slow_hot / typical:.1f}% at ss_hot. Code 31 over code 0 "
            f"is {slow_cold / values[(DAC_LOW, 'ss_cold')]:.3f} there and "
            f"{typical / values[(DAC_LOW, 'tt')]:.3f} at tt.",
            "",
        ]
    return "\n".join(lines)


def run_corner(arguments, out, log, reuse=False):
    """Run signoff sim into an empty folder, or read an earlier run, and return its values by
    place, its row lines, its values and its printed text."""
    if reuse:
        text = (ROOT / log).read_text(errors="replace")
    else:
        shutil.rmtree(ROOT / out, ignore_errors=True)
        text, _ = records.run_signoff([*arguments, "--out", out], ROOT / log)
    row_lines = records.read_row_lines(text)
    values = records.read_values(ROOT / out / "spec" / "values.csv")
    return by_place(values), row_lines, values, text


def check_measured(rows, places, values, row_lines, label):
    """Refuse a row that signoff did not print, did not measure or left out of values.csv."""
    if missing := [row for row in rows if row not in row_lines]:
        raise records.RecordError(f"{label}: signoff printed no line for row {', '.join(missing)}")
    if unmeasured := [row for row in rows if row_lines[row].status == "not measured"]:
        raise records.RecordError(
            f"{label}: " + "; ".join(f"row {row} was not measured: {row_lines[row].text}" for row in unmeasured))
    for row in rows:
        for place in places:
            if (row, place) not in values:
                raise records.RecordError(f"{label}: row {row} has no value at {place} in values.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--corners", help="run only these of the configuration's crossings, with commas between them")
    parser.add_argument("--reuse", action="store_true",
                        help="write the record from the runs already in --out, running nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("give 1 or more jobs")
    out = Path(args.out)

    try:
        corners = own_corners(ROOT / CONFIG)
        if args.corners:
            chosen = args.corners.split(",")
            if unknown := [name for name in chosen if name not in [corner["name"] for corner in corners]]:
                parser.error(f"{CONFIG} adds no corner {', '.join(unknown)}")
            corners = [corner for corner in corners if corner["name"] in chosen]
        names = [corner["name"] for corner in corners]
        wanted = (*JUDGED, *TYPICAL_ONLY, *(row for _, _, row, _ in BLOCK_FIGURES), *REFERENCE_ROWS)

        # Run every block bench at one crossing at a time
        results, every, printed = {}, [], []
        for number, name in enumerate(names, start=1):
            print(f"crossings: {name} ({number} of {len(names)})", flush=True)
            values, row_lines, read, text = run_corner(
                [CONFIG, *BENCHES, "--corner", name, "-j", args.jobs], out / name, out / f"{name}.log",
                args.reuse)
            printed.append(text)
            check_measured(dict.fromkeys(wanted), [name], values, row_lines, name)
            results[name] = values, row_lines
            every += read

        # Run the DAC and output stage benches at the locked corners for reference
        print(f"crossings: DAC and output stage reference at {', '.join(REFERENCE)}", flush=True)
        reference, row_lines, read, text = run_corner(
            [CONFIG, *REFERENCE_BENCHES, "--corner", ",".join(REFERENCE), "-j", args.jobs], out / "reference",
            out / "reference.log", args.reuse)
        printed.append(text)
        check_measured(REFERENCE_ROWS, REFERENCE, reference, row_lines, "reference")
        every += read
        netlist = records.netlist_words(every, "\n".join(printed), records.library_cells(ROOT / CONFIG))
    except records.RecordError as error:
        print(f"crossings FAILED: {error}", flush=True)
        return 1

    command = "make crossings"
    if args.corners:
        command = f"PYTHONPATH=. {Path(sys.executable).name} -m benches.crossings --corners {args.corners}"
    (ROOT / args.doc).write_text(document(corners, results, reference, netlist, command))
    print(f"wrote {args.doc}")
    for name in names:
        for row in JUDGED:
            print(f"{name} {row}: {results[name][1][row].status}")
    values = every_corner(names, results, reference)
    print(pair_summary(names, values))
    print(alone_summary(names, values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
