# Trim code spread over mismatch

import argparse
import math
import re
import shutil
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches import records
from lna import trim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/trim_spread.toml"
BENCH = "trim"
TEMP = 27
ROWS = ("spread_code", "spread_clipped", "spread_failed", "spread_iip3")
ROW_FIGURES = {"spread_code": "trim_code", "spread_clipped": "trim_clipped", "spread_failed": "trim_failed",
               "spread_iip3": "iip3_dbm"}
# A trim whose G3 rises through zero prints trim_failed alone, so these rows go unmeasured there
EMPTY_WHEN_FAILED = ("spread_code", "spread_clipped", "spread_iip3")
PLACE = re.compile(r"^(?P<process>\w+?)(?: temp=\S+)?(?: sample (?P<sample>\d+))?$")
FOLDER = re.compile(r"^(?P<process>\w+?)(?:_temp_[^_]+)?(?:_sample_(?P<sample>\d+))?$")
NO_VALUE = re.compile(r"^(?P<empty>\d+) of (?P<runs>\d+) runs gave no value")
FAILURE = re.compile(r"(?m)^the trim failed: (?P<reason>.+?)\s*$")


@dataclass(frozen=True)
class Sample:
    process: str
    sample: int
    code: int | None
    clipped: bool
    zero: float | None
    iip3_dbm: float | None
    reason: str = ""

    @property
    def failed(self):
        return self.code is None


def sample_of(process, number, figures, text=""):
    """One sample from its run's figures: a trimmed code with its IIP3, or a failed trim."""
    where = f"{process} sample {number}" if number else f"{process} nominal sample"
    if "trim_failed" not in figures:
        raise records.RecordError(f"{where}: the model trim printed no trim_failed, so the run did not finish")
    failed = figures["trim_failed"]
    if failed not in (0, 1):
        raise records.RecordError(f"{where}: trim_failed = {failed:g} is not 0 or 1")

    # Read a failed trim, which prints no code, clip flag or IIP3
    if "trim_code" not in figures:
        if failed != 1:
            raise records.RecordError(f"{where}: no trim code, yet trim_failed = 0")
        if stray := [name for name in ("trim_clipped", "trim_zero", "iip3_dbm") if name in figures]:
            raise records.RecordError(f"{where}: no trim code, yet {', '.join(stray)} printed")
        reason = FAILURE.search(text)
        return Sample(process, number, None, False, None, None, reason["reason"] if reason else "")

    if missing := [name for name in ("trim_clipped", "trim_zero", "iip3_dbm") if name not in figures]:
        raise records.RecordError(f"{where}: trim code printed without {', '.join(missing)}")
    code, clipped = figures["trim_code"], figures["trim_clipped"]
    if code != round(code) or not trim.CODE_MIN <= code <= trim.CODE_MAX:
        raise records.RecordError(f"{where}: trim code {code:g} is not a code")
    if clipped not in (0, 1):
        raise records.RecordError(f"{where}: clip flag {clipped:g} is not 0 or 1")
    if failed != clipped:
        raise records.RecordError(f"{where}: trim_failed = {failed:g} with trim_clipped = {clipped:g}")
    return Sample(process, number, int(code), bool(clipped), figures["trim_zero"], figures["iip3_dbm"])


def read_runs(folder, processes, count):
    """The nominal sample of each process and every numbered sample, from the bench's run folders."""
    runs = {}
    for log in sorted(Path(folder).glob("*/command.log")):
        place = FOLDER.match(log.parent.name)
        if not place:
            raise records.RecordError(f"run folder {log.parent.name} names no process and sample")
        key = (place["process"], int(place["sample"] or 0))
        text = log.read_text(errors="replace")
        runs[key] = sample_of(*key, records.figures_of(text, log), text)

    wanted = [(process, number) for process in processes for number in range(count + 1)]
    if extra := sorted(set(runs) - set(wanted)):
        raise records.RecordError(f"a run at {extra[0][0]} sample {extra[0][1]}, which was not asked for")
    if missing := [key for key in wanted if key not in runs]:
        process, number = missing[0]
        raise records.RecordError(f"no run at {process} {f'sample {number}' if number else 'nominal sample'}")
    nominal = {process: runs[(process, 0)] for process in processes}
    samples = [runs[(process, number)] for process in processes for number in range(1, count + 1)]
    return nominal, samples


def check_values(values, samples):
    """Every value that signoff kept for a row must be the figure read from that sample's log."""
    by_key = {(sample.process, sample.sample): sample for sample in samples}
    for value in values:
        if value.row not in ROWS:
            continue
        place = PLACE.match(value.where)
        if not place or not place["sample"]:
            raise records.RecordError(f"row {value.row}: place {value.where!r} names no process and sample")
        sample = by_key.get((place["process"], int(place["sample"])))
        if sample is None:
            raise records.RecordError(f"row {value.row} has a value at {value.where}, which was not asked for")
        read = {"spread_code": sample.code, "spread_clipped": sample.clipped, "spread_failed": sample.failed or sample.clipped,
                "spread_iip3": sample.iip3_dbm}[value.row]
        if read is None or not math.isclose(value.value, read, rel_tol=1e-6, abs_tol=1e-9):
            raise records.RecordError(f"row {value.row} at {value.where}: signoff kept {value.value:g}, the log gives {read}")


def row_statuses(row_lines, samples):
    """The status of each row in words, a row left unmeasured only by the failed trims."""
    failed = sum(sample.failed for sample in samples)
    statuses = {}
    for row in ROWS:
        if row not in row_lines:
            raise records.RecordError(f"signoff printed no line for row {row}")
        line = row_lines[row]
        if line.status != "not measured":
            statuses[row] = line.status
            continue
        empty = NO_VALUE.match(line.text)
        if not (row in EMPTY_WHEN_FAILED and failed and empty
                and int(empty["empty"]) == failed and int(empty["runs"]) == len(samples)):
            raise records.RecordError(f"row {row} was not measured: {line.text}")
        statuses[row] = f"not judged, {failed} failed trim{'s' if failed > 1 else ''} gave no value"
    return statuses


@dataclass(frozen=True)
class Spread:
    process: str
    samples: int
    trimmed: int
    mean: float | None
    sigma: float | None
    low: int | None
    high: int | None
    clipped: int
    failed: int
    lowest_iip3: float | None

    def free(self, end):
        """Sigma between the mean code and one end of the range, or None without a spread."""
        if self.mean is None or not self.sigma:
            return None
        return abs(self.mean - end) / self.sigma


def spreads(samples):
    """The code's spread at each process, over the samples whose trim gave a code."""
    groups = {}
    for sample in samples:
        groups.setdefault(sample.process, []).append(sample)
    table = []
    for process, group in groups.items():
        codes = [sample.code for sample in group if not sample.failed]
        iip3 = [sample.iip3_dbm for sample in group if not sample.failed]
        table.append(Spread(
            process, len(group), len(codes),
            statistics.fmean(codes) if codes else None,
            statistics.stdev(codes) if len(codes) > 1 else None,
            min(codes, default=None), max(codes, default=None),
            sum(sample.clipped for sample in group), sum(sample.failed for sample in group),
            min(iip3, default=None)))
    return table


def number(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def spread_table(table, nominal):
    return records.markdown_table(
        ["Process", "Nominal code", "Samples", "Mean code", "Code sigma", "Codes", "Clipped", "Failed",
         "Sigma free to code 0", "Sigma free to code 31", "Lowest IIP3 (dBm)"],
        [(spread.process, nominal_code(nominal[spread.process]), spread.samples, number(spread.mean),
          number(spread.sigma), "none" if spread.low is None else f"{spread.low} to {spread.high}",
          spread.clipped, spread.failed, number(spread.free(trim.CODE_MIN), 1),
          number(spread.free(trim.CODE_MAX), 1), number(spread.lowest_iip3))
         for spread in table])


def nominal_code(sample):
    if sample.failed:
        return "failed"
    return f"{sample.code} (clipped)" if sample.clipped else str(sample.code)


def misses(samples):
    """Each sample that misses a row, in words."""
    lines = []
    for sample in samples:
        if sample.failed:
            why = f". The trim script says that {sample.reason}" if sample.reason else ""
            lines.append(f"{sample.process} sample {sample.sample}: the model trim found no falling G3 zero, "
                         f"so it gave no code and no IIP3{why}")
        elif sample.clipped:
            sign = "negative" if sample.code == trim.CODE_MIN else "positive"
            lines.append(f"{sample.process} sample {sample.sample}: G3 is {sign} at every fit code, so the "
                         f"code was clipped to {sample.code} (G3 zero at {sample.zero:.2f})")
        if not sample.failed and sample.iip3_dbm < -5:
            lines.append(f"{sample.process} sample {sample.sample}: IIP3 {sample.iip3_dbm:.2f} dBm at code {sample.code}")
    return lines


def document(samples, nominal, statuses, limits, netlist, command, count):
    processes = list(dict.fromkeys(sample.process for sample in samples))
    codes = ", ".join(str(code) for code in trim.DEFAULT_CODES)
    missed = misses(samples)
    lines = [
        "# Trim code spread",
        "",
        "The trim code is chosen once for each part, at 1.2 V and 27 C. In sign-off the trim bench forms "
        f"the Volterra model's complex IM3 at codes {codes}, takes the code from the trim script's parabola "
        "through the in-phase G3, and gives the model's IIP3 at that code. This record runs that bench on "
        "fixed-seed mismatch samples at each process, with the passives of the process's locked corner "
        "(ss with wcs, ff with bcs) and the supply and temperature of the trim.",
        "",
        f"This file is generated by `{command}` (benches/trim_spread.py), so edit the generator and not "
        f"this file. It holds {count} samples at each of {', '.join(processes)} (sample numbers 1 to {count}) "
        "and the nominal sample of each process. Every figure comes from the model, whose operating points "
        f"and transfer impedances are taken by ngspice on the {netlist}, with the configuration of "
        "signoff/lna.toml.",
        "",
        "## Summary",
        "",
        spread_table(spreads(samples), nominal),
        "",
        "The mean, sigma and range are taken over the samples whose trim gave a code, a clipped sample at "
        f"its clipped code, and the sigma is the sample standard deviation. A clipped sample is one whose "
        f"G3 has one sign at every fit code, so its trim gives code {trim.CODE_MIN} where G3 is negative and "
        f"{trim.CODE_MAX} where it is positive. A failed sample is one whose G3 rises through zero, so its "
        "trim gives no code. The sigma free at each end is the distance from the mean code to that end over "
        "the sigma, and none is given where every sample has the same code. The G3 zero is the parabola's, "
        "or for a clipped sample the straight line's through the outer fit codes. The IIP3 is the model's, "
        "the worse of the 2f1-f2 and 2f2-f1 products.",
        "",
        "`signoff sim` judged the rows of benches/trim_spread.toml over every sample:",
        "",
        records.markdown_table(
            ["Row", "What", "Limit", "Status"],
            [(row, ROW_TITLES[row], limits[row], statuses[row]) for row in ROWS]),
        "",
    ]
    if missed:
        lines += ["These samples miss a row:", "", *(f"- {line}" for line in missed), ""]
    else:
        lines += ["Every sample met every row.", ""]
    lines += [
        "## Samples",
        "",
        records.markdown_table(
            ["Process", "Sample", "Code", "Clipped", "G3 zero (code)", "Model IIP3 (dBm)"],
            [(sample.process, sample.sample, "failed" if sample.failed else sample.code,
              "" if sample.failed else "yes" if sample.clipped else "no", number(sample.zero),
              "none" if sample.failed else f"{sample.iip3_dbm:.2f}")
             for sample in samples]),
        "",
    ]
    return "\n".join(lines)


ROW_TITLES = {
    "spread_code": "Trim code",
    "spread_clipped": "Clipped samples",
    "spread_failed": "Samples whose trim clips or finds no falling zero",
    "spread_iip3": "Model IIP3 at the code (dBm)",
}


def row_limits(path):
    """Each row's limit in words, from the configuration's own rows."""
    config = tomllib.loads(Path(path).read_text())
    limits = {}
    for row in config.get("spec", []):
        words = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
        limits[row["name"]] = ", ".join(words)
    if missing := [row for row in ROWS if not limits.get(row)]:
        raise records.RecordError(f"{path} gives no limit for row {', '.join(missing)}")
    return limits


def bias_notes(table, command, count):
    """The paragraph and table for the Mismatch section of the bias notes."""
    rows = [(spread.process, number(spread.mean), number(spread.sigma),
             "none" if spread.low is None else f"{spread.low} to {spread.high}", spread.clipped, spread.failed,
             number(spread.free(trim.CODE_MIN), 1), number(spread.free(trim.CODE_MAX), 1))
            for spread in table]
    return "\n".join([
        f"Over {count} fixed-seed mismatch samples at each process, at 1.2 V and 27 C with the passives of "
        "the process's locked corner, the model's trim on the extracted core gives the codes below "
        f"(`{command}`, Trim code spread). The sigma free at each end is the distance from the mean code "
        "to code 0 or 31 over the sigma, and a clipped sample, whose model G3 has one sign at every fit code, "
        "counts at its clipped code. A failed sample is one whose model G3 rises through zero, so its trim "
        "gives no code.",
        "",
        records.markdown_table(
            ["Process", "Mean code", "Sigma", "Codes", "Clipped", "Failed", "Sigma free to code 0",
             "Sigma free to code 31"], rows),
    ])


class Progress:
    """Reports each sample as its run folder gets the bench's final figures."""

    def __init__(self, folder, total):
        self.folder = Path(folder)
        self.total = total
        self.reported = set()

    def __call__(self):
        for log in sorted(self.folder.glob(f"spec/{BENCH}/*/command.log")):
            name = log.parent.name
            place = FOLDER.match(name)
            if name in self.reported or not place or not place["sample"]:
                continue
            try:
                figures = records.figures_of(log.read_text(errors="replace"), log)
            except records.RecordError:
                continue
            if "trim_code" in figures and "iip3_dbm" in figures:
                flag = ", clipped" if figures.get("trim_clipped") == 1 else ""
                done = f"code {figures['trim_code']:g}{flag}, IIP3 {figures['iip3_dbm']:.2f} dBm"
            elif "trim_code" not in figures and figures.get("trim_failed") == 1:
                done = "no falling G3 zero, trim failed"
            else:
                continue
            self.reported.add(name)
            print(f"[{len(self.reported)}/{self.total}] {place['process']} sample {place['sample']} done: {done}",
                  flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim_spread")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--processes", default="tt ss ff")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/trim_spread")
    parser.add_argument("--doc", default="doc/trim_spread.md")
    parser.add_argument("--reuse", action="store_true",
                        help="write the record from the runs already in --out, running nothing")
    args = parser.parse_args(argv)
    processes = args.processes.split()
    # signoff sim draws no single mismatch sample
    if args.samples < 2 or not processes or args.jobs < 1:
        parser.error("give 2 or more samples, at least one process and 1 or more jobs")
    command = f"make trim-spread SAMPLES={args.samples} PROCESSES='{args.processes}'"

    # Run every sample of every process in one simulation job. The temperature is fixed, so
    # that the held-code rows of the included configuration add no runs at -40 and 85 C.
    out = ROOT / args.out
    log = out.parent / f"{out.name}.log"
    total = args.samples * len(processes)
    if args.reuse:
        print(f"trim spread: writing the record from {log}", flush=True)
        text = log.read_text(errors="replace")
    else:
        shutil.rmtree(out, ignore_errors=True)
        print(f"trim spread: {args.samples} samples and the nominal sample at {', '.join(processes)}, "
              f"{total + len(processes)} runs, {args.jobs} at a time", flush=True)
        text, _ = records.run_signoff(
            [CONFIG, BENCH, "--corner", ",".join(processes), "--samples", args.samples, "--at", f"temp={TEMP}",
             "-j", args.jobs, "--out", args.out], log, watch=Progress(out, total))

    # Write the record only when every sample gave its figures or a failed trim
    try:
        nominal, samples = read_runs(out / "spec" / BENCH, processes, args.samples)
        values = records.read_values(out / "spec" / "values.csv")
        check_values(values, samples)
        row_lines = records.read_row_lines(text)
        statuses = row_statuses(row_lines, samples)
        limits = row_limits(ROOT / CONFIG)
        netlist = records.netlist_words(values, text, records.library_cells(ROOT / CONFIG))
    except records.RecordError as error:
        print(f"trim spread FAILED: {error}", flush=True)
        return 1
    (ROOT / args.doc).write_text(document(samples, nominal, statuses, limits, netlist, command, args.samples))
    table = spreads(samples)
    for spread in table:
        print(f"{spread.process}: nominal code {nominal_code(nominal[spread.process])}, mean code "
              f"{number(spread.mean)}, sigma {number(spread.sigma)}, {spread.clipped} clipped and {spread.failed} "
              f"failed of {spread.samples}, lowest model IIP3 {number(spread.lowest_iip3)} dBm")
    for line in misses(samples):
        print(f"missed: {line}")
    print(f"wrote {args.doc}")
    print("\nFor the bias notes (Mismatch):\n")
    print(bias_notes(table, command, args.samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
