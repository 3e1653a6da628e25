# Block benches at the crossings

import argparse
import shutil
import sys
import tomllib
from pathlib import Path

from benches import records

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ("dac_dc", "startup", "ac", "noise", "stability", "function")
REFERENCE = ("tt", "ss_hot")
JUDGED = ("gain", "s11", "nf", "stability", "startup", "function")
TYPICAL_ONLY = ("power",)
ROW_TITLES = {
    "gain": "Gain from the matched input (dB)",
    "s11": "S11, 2.40 to 2.50 GHz (dB)",
    "nf": "Noise figure (dB)",
    "stability": "Smallest mu, 0.1 to 10 GHz",
    "startup": "Start-up (us)",
    "function": "Function, gain in a transient at code 14 (dB)",
    "power": "Supply power at code 31 (mW)",
}
BLOCK_FIGURES = (
    ("DAC and mirror cascode", "dac_dc", "dac_irep_code31", "Input replica current at code 31 (uA)"),
    ("DAC and mirror cascode", "dac_dc", "dac_vbn_code31", "Output pair's NMOS bias current at code 31 (uA)"),
    ("DAC and mirror cascode", "dac_dc", "dac_vbp_code31", "Output pair's PMOS bias current at code 31 (uA)"),
    ("Bias filter and start-up", "startup", "startup", "Start-up (us)"),
    ("Bias filter and start-up", "startup", "m1_ratio_code31", "M1 current at code 31 over the startup bench's DAC formula"),
    ("Core and output stage", "ac", "gain_rfd", "Gain to rfd, worst code (dB)"),
    ("Core and output stage", "noise", "nf", "Noise figure, worst code (dB)"),
    ("Control logic in the macro", "function", "function", "Gain in a transient at code 14 (dB)"),
    ("Control logic in the macro", "startup", "idd_off", "Supply current with en low (uA)"),
)
DAC_LOW, DAC_HIGH = "dac_irep_code0", "dac_irep_code31"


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
            if row_line.status == "not measured":
                line.append("not measured")
            elif row in TYPICAL_ONLY:
                line.append(cell(values[(row, name)], "(tt only)"))
            else:
                line.append(cell(values[(row, name)], row_line.status))
        rows.append(line)
    return records.markdown_table(["Row", "Limit", *names], rows)


def block_table(names, results):
    rows = []
    for block, benches, row, title in BLOCK_FIGURES:
        line = [block, benches, title]
        for name in names:
            values, row_lines = results[name]
            line.append("not measured" if row_lines[row].status == "not measured" else cell(values[(row, name)]))
        rows.append(line)
    return records.markdown_table(["Block", "Benches", "Figure", *names], rows)


def dac_table(names, results, reference):
    """The DAC's replica current at codes 0 and 31 against tt, at the reference corners and each crossing."""
    values = dict(reference)
    for name in names:
        values |= {key: value for key, value in results[name][0].items() if key[1] == name}
    typical = values[(DAC_HIGH, "tt")]
    rows = []
    for name in (*REFERENCE, *names):
        low, high = values.get((DAC_LOW, name)), values.get((DAC_HIGH, name))
        if low is None or high is None:
            rows.append((name, "not measured", "", "", ""))
            continue
        rows.append((name, f"{low:.2f}", f"{high:.2f}", f"{100 * high / typical:.1f}", f"{high / low:.3f}"))
    table = records.markdown_table(
        ["Corner", "Code 0 (uA)", "Code 31 (uA)", "Code 31 against tt (%)", "Code 31 over code 0"], rows)
    return table, values


def document(corners, results, reference, netlist, unmeasured):
    names = [corner["name"] for corner in corners]
    dac, dac_values = dac_table(names, results, reference)
    typical, slow_hot = dac_values[(DAC_HIGH, "tt")], dac_values[(DAC_HIGH, "ss_hot")]
    slow_cold = dac_values.get((DAC_HIGH, "ss_cold"))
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
        "This file is generated by `make crossings` (benches/crossings.py), so edit the generator and not "
        f"this file. Every figure comes from the {netlist}, run once with `signoff sim` on "
        f"benches/crossings.toml, which adds these corners to the sign-off configuration.",
        "",
        "## Specification rows",
        "",
        "Each row is judged by `signoff sim` against the specification's limit at each crossing. Gain, noise figure and "
        "S11 are the worst of codes 0, 16 and 31. The specification holds supply power at tt only, so "
        "power is shown and not judged here.",
        "",
        spec_table(names, results),
        "",
    ]
    if missed:
        lines += ["Missed: " + "; ".join(f"{title} at {name}" for title, name in missed) + ".", ""]
    elif not unmeasured:
        lines += ["Every row above was met at every crossing.", ""]
    if unmeasured:
        lines += ["Not measured:", "", *(f"- {text}" for text in unmeasured), ""]
    lines += [
        "## Block figures",
        "",
        block_table(names, results),
        "",
        "## DAC mirror cascode",
        "",
        "The DAC's mirror cascode has its least headroom where the supply is low and the thresholds are "
        "high. If it leaves saturation, the reference current falls and every code's current falls with "
        "it. The dac_dc bench loads the input replica output with an NMOS diode and steps the code, here "
        "also at tt and ss_hot for reference.",
        "",
        dac,
        "",
    ]
    if slow_cold is not None:
        lines += [
            f"At ss_cold the current at code 31 is {slow_cold:.2f} uA, {100 * slow_cold / typical:.1f}% of "
            f"its {typical:.2f} uA at tt, against {100 * slow_hot / typical:.1f}% at ss_hot. Code 31 over code 0 "
            f"is {slow_cold / dac_values[(DAC_LOW, 'ss_cold')]:.3f} there and "
            f"{typical / dac_values[(DAC_LOW, 'tt')]:.3f} at tt.",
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--reuse", action="store_true",
                        help="write the record from the runs already in --out, running nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("give 1 or more jobs")
    out = Path(args.out)

    try:
        corners = own_corners(ROOT / CONFIG)
        names = [corner["name"] for corner in corners]
        wanted = (*JUDGED, *TYPICAL_ONLY, *(row for _, _, row, _ in BLOCK_FIGURES), DAC_LOW, DAC_HIGH)

        # Run every block bench at one crossing at a time
        results, every, unmeasured, printed = {}, [], [], []
        for number, name in enumerate(names, start=1):
            print(f"crossings: {name} ({number} of {len(names)})", flush=True)
            values, row_lines, read, text = run_corner(
                [CONFIG, *BENCHES, "--corner", name, "-j", args.jobs], out / name, out / f"{name}.log",
                args.reuse)
            printed.append(text)
            if missing := [row for row in wanted if row not in row_lines]:
                raise records.RecordError(f"{name}: signoff printed no line for row {', '.join(missing)}")
            for row in wanted:
                if row_lines[row].status == "not measured":
                    unmeasured.append(f"{row} at {name}: {row_lines[row].text}")
                elif (row, name) not in values:
                    raise records.RecordError(f"{name}: row {row} is measured but has no value in values.csv")
            results[name] = values, row_lines
            every += read

        # Run the DAC bench at the locked corners for reference
        print(f"crossings: DAC reference at {', '.join(REFERENCE)}", flush=True)
        reference, row_lines, read, text = run_corner(
            [CONFIG, "dac_dc", "--corner", ",".join(REFERENCE), "-j", args.jobs], out / "reference",
            out / "reference.log", args.reuse)
        printed.append(text)
        for row in (DAC_LOW, DAC_HIGH):
            for name in REFERENCE:
                if (row, name) not in reference:
                    raise records.RecordError(f"row {row} has no value at {name}")
        every += read
        netlist = records.netlist_words(every, "\n".join(printed), records.library_cells(ROOT / CONFIG))
    except records.RecordError as error:
        print(f"crossings FAILED: {error}", flush=True)
        return 1

    (ROOT / args.doc).write_text(document(corners, results, reference, netlist, unmeasured))
    print(f"wrote {args.doc}")
    for name in names:
        for row in JUDGED:
            row_line = results[name][1][row]
            print(f"{name} {row}: {row_line.status}")
    if unmeasured:
        print("crossings FAILED: " + "; ".join(unmeasured), flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
