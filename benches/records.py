# Sign-off simulation records

import csv
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROW_LINE = re.compile(
    r"^row (?P<name>\w[\w.+-]*), (?P<status>not measured|measured|met|missed)(?: on the schematic)?: (?P<rest>.*)$")
ROW_FIGURE = re.compile(r"^(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<limit>[^()]*)\) at (?P<where>.+)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)\s*$")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
ROOT = Path(__file__).resolve().parent.parent
NETLISTS = {"schematic": "schematic of every block (transistors, with estimated wire loads at the top level)", "layout": "extracted layout", "configured": "configured netlists"}


class RecordError(ValueError):
    pass


def figures_of(text, where):
    """The 'name = number' lines of a bench's output, refusing a name printed twice or a value that is no number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match["name"]
        if name in figures:
            raise RecordError(f"{where}: {name} is printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise RecordError(f"{where}: {name} = {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: {name} = {match['value']} is not finite")
        figures[name] = value
    return figures


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class RowLine:
    name: str
    status: str
    limit: str
    text: str


def read_values(path):
    """The rows of a spec/values.csv, each value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise RecordError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise RecordError(f"{path}:{number}: {len(line)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise RecordError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        if not row or not where:
            raise RecordError(f"{path}:{number}: the row or its place is empty")
        values.append(Value(row, where, value, unit, netlist))
    return values


def read_row_lines(text):
    """The 'row NAME, STATUS: ...' lines that signoff sim prints, by row name."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise RecordError(f"unreadable row line: {line!r}")
        name, status, rest = match["name"], match["status"], match["rest"]
        if name in rows:
            raise RecordError(f"row {name} is printed twice")
        limit = ""
        if status != "not measured":
            figure = ROW_FIGURE.match(rest)
            if not figure:
                raise RecordError(f"row {name}: unreadable figure {rest!r}")
            limit = figure["limit"]
        rows[name] = RowLine(name, status, limit, rest)
    return rows


def library_cells(path):
    """The [library] cells of a configuration, through its include."""
    path = Path(path)
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    if "library" in config and "cells" in config["library"]:
        return list(config["library"]["cells"])
    if "include" in config:
        return library_cells(ROOT / config["include"])
    raise RecordError(f"{path} lists no [library] cells")


SCHEMATIC_LINE = re.compile(r"^Not a sign-off\. Schematic of ([^;]+); runs in", re.M)


def netlist_words(values, text, cells):
    """Which netlists the values come from, in words for a document.

    signoff sim labels every value of a configuration of kind models 'schematic', so
    the cells that it simulated from their layouts are those missing from its
    'Schematic of ...' lines.
    """
    kinds = sorted({value.netlist for value in values})
    if not kinds:
        raise RecordError("no values, so the netlist is unknown")
    if kinds != ["schematic"]:
        return " and ".join(NETLISTS[kind] for kind in kinds)
    listed = SCHEMATIC_LINE.findall(text)
    if not listed:
        raise RecordError("signoff printed no 'Schematic of' line, so the netlist is unknown")
    schematic = {name.strip() for line in listed for name in line.split(",")}
    extracted = [cell for cell in cells if cell not in schematic]
    if not extracted:
        return NETLISTS["schematic"]
    return (f"extracted layout of {', '.join(extracted)} (capacitance only) with the schematics "
            f"of {', '.join(cell for cell in cells if cell in schematic)}")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"table row {row} has {len(row)} cells, the header {len(header)}")
        lines.append("| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |")
    return "\n".join(lines)


def run_signoff(arguments, log, watch=None, interval=10):
    """Run signoff sim, copy its output to the console and the log, and return its text and exit code.

    watch(), where given, is called every interval seconds while it runs, to report progress.
    """
    command = ["signoff", "sim", *map(str, arguments)]
    print("$ " + shlex.join(command), flush=True)
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=ROOT)
        while True:
            try:
                process.wait(interval)
                break
            except subprocess.TimeoutExpired:
                if watch:
                    watch()
    if watch:
        watch()
    text = log.read_text(errors="replace")
    sys.stdout.write(text)
    sys.stdout.flush()
    return text, process.returncode
