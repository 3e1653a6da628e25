"""Slack and route figures of the control logic's flow run."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}

SECTION = re.compile(r"^== (\S+)(?: (.*))?$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(?P<name>\S+) \((?P<kind>[^)]+)\)\s+(?P<required>\S+)\s+(?P<actual>\S+)\s+"
                      r"(?P<slack>\S+) \((?:MET|VIOLATED)\)$")
COLUMN_HEADS = (
    re.compile(r"^Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
)
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\s+srcs:.*$"),
    re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$"),
    re.compile(r"^\s+comment:.*$"),
)


class ReportError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no such {what}: {path}")
    return path.read_text()


def tcl_words(text):
    return [braced or bare for braced, bare in re.findall(r"\{([^}]*)\}|(\S+)", text)]


def slack_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: slack {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: slack {text} means an unconstrained path")
    return value


def parse_section(corner, check, lines):
    where = f"{corner} {check}"
    slacks = {}
    for line in lines:
        text = line.strip()
        if not text or any(head.match(text) for head in COLUMN_HEADS):
            continue
        if text == "No paths found.":
            raise ReportError(f"{where}: no constrained path")
        group = GROUP.match(text)
        if group:
            if group.group(1) != CHECKS[check]:
                raise ReportError(f"{where}: holds a {group.group(1)} group")
            continue
        endpoint = ENDPOINT.match(text)
        if not endpoint:
            raise ReportError(f"{where}: can't read line {text!r}")
        name = endpoint.group("name")
        slack = slack_number(endpoint.group("slack"), f"{where} {name}")
        slacks[name] = min(slack, slacks.get(name, slack))
    if not slacks:
        raise ReportError(f"{where}: no endpoint")
    return slacks


def read_slack(path):
    """Slack of every endpoint, by corner and check, from flow/report.tcl's report."""
    lines = read_text(path, "slack report").splitlines()
    outputs = None
    sections = {}
    current = None
    ended = False
    for line in lines:
        match = SECTION.match(line)
        if not match:
            if current is None:
                if line.strip():
                    raise ReportError(f"line outside a section: {line!r}")
                continue
            current.append(line)
            continue
        if ended:
            raise ReportError("text after the end of the report")
        head, rest = match.group(1), match.group(2) or ""
        if head == "outputs":
            outputs = tcl_words(rest)
            current = None
        elif head == "end":
            ended = True
            current = None
        elif rest in CHECKS and head in CORNERS:
            if (head, rest) in sections:
                raise ReportError(f"section {head} {rest} appears twice")
            current = sections[(head, rest)] = []
        else:
            raise ReportError(f"unknown section {line!r}")
    if not ended:
        raise ReportError("the report has no end, so it was cut short")
    if not outputs:
        raise ReportError("the report names no output")

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in sections:
                raise ReportError(f"no section for {corner} {check}")
            slacks[(corner, check)] = parse_section(corner, check, sections[(corner, check)])
            missing = sorted(set(outputs) - set(slacks[(corner, check)]))
            if missing:
                raise ReportError(f"{corner} {check}: outputs {', '.join(missing)} are not constrained")
    return slacks


def worst_slack(slacks, check):
    """Worst slack of a check over both corners, with its corner and endpoint."""
    worst = None
    for corner in CORNERS:
        endpoints = slacks.get((corner, check))
        if not endpoints:
            raise ReportError(f"no {check} slack at the {corner} corner")
        for name, slack in endpoints.items():
            if worst is None or slack < worst[0]:
                worst = (slack, corner, name)
    return worst


def route_violations(drc_path, log_path):
    """Detailed-route violations in the DRC report, checked against the router's last count."""
    entries = 0
    for line in read_text(drc_path, "route DRC report").splitlines():
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise ReportError(f"can't read DRC line {line!r}")
        if line.startswith("violation type:"):
            entries += 1
    counts = [VIOLATION_COUNT.search(line) for line in read_text(log_path, "route log").splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if not counts:
        raise ReportError(f"{log_path} gives no violation count")
    if counts[-1] != entries:
        raise ReportError(f"the router counted {counts[-1]} violations and its report lists {entries}")
    return entries


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", required=True, type=Path)
    parser.add_argument("--drc", required=True, type=Path)
    parser.add_argument("--route-log", required=True, type=Path)
    args = parser.parse_args(argv)

    # Read everything before printing a figure
    try:
        slacks = read_slack(args.slack)
        setup = worst_slack(slacks, "setup")
        hold = worst_slack(slacks, "hold")
        violations = route_violations(args.drc, args.route_log)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for (corner, check), endpoints in slacks.items():
        name = min(endpoints, key=endpoints.get)
        print(f"{corner} corner, {check}: worst {endpoints[name]:.4f} ns at {name}", file=sys.stderr)
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"hold_slack_ns = {hold[0]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
