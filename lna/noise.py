"""Share of the noise factor held by each noise source, from ngspice's .noise."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# Sources whose share is printed alone; the rest are summed into one printed share
PRINT_THRESHOLD = 1e-3

# Names may hold spaces, as in "onoise_n.x1.nr1_body thermal noise"
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


class NoiseError(ValueError):
    pass


def read_print(path):
    """Scalars of an ngspice 'print all' file as a dict."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such noise file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {name} has no number: {text!r}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    return values


def contributions(values):
    """Output noise density of each source, from its whole-device vectors.

    ngspice prints a device's total (onoise_n.x1.n1) and its parts
    (onoise_n.x1.n1_thermal), so a vector whose name extends another's by
    '_part' is left out. A source is the instance path less its last element,
    the primitive inside a kit subcircuit.
    """
    vectors = {name[len("onoise_"):]: value for name, value in values.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not vectors:
        raise NoiseError("no onoise_ contributions")
    totals = [name for name in vectors
              if not any(name.startswith(other + "_") for other in vectors if other != name)]
    sources = {}
    for name in totals:
        # Drop the device letter of a subcircuit primitive (n.x1.n1, r.x1.r1)
        path = name.split(".")
        path = path[1:] if len(path) > 1 else path
        if path[0] == "xdut" and len(path) > 1:
            path = path[1:-1] or path[1:]
        else:
            path = ["bench"] + path[:-1 if len(path) > 1 else None]
        source = "_".join(path)
        sources[source] = sources.get(source, 0.0) + vectors[name] ** 2
    return sources


def shares(values):
    """F-1, each source's share of it, and the part that no share holds."""
    for name in ("excess", "onoise_spectrum"):
        if name not in values:
            raise NoiseError(f"no {name} in the noise file")
    excess = values["excess"]
    total = values["onoise_spectrum"] ** 2
    if excess <= 0 or total <= 0:
        raise NoiseError(f"excess {excess} and output noise {total} must be positive")
    scale = excess / total
    by_source = {source: power * scale for source, power in contributions(values).items()}
    unassigned = excess - sum(by_source.values())
    return excess, by_source, unassigned


def block_of(source):
    return source.split("_")[0]


def report(folder):
    files = sorted(Path(folder).glob("noise_code*.txt"),
                   key=lambda path: int(re.sub(r"\D", "", path.stem)))
    if not files:
        raise NoiseError(f"{folder}: no noise_code*.txt files")
    lines = []
    worst_unassigned = 0.0
    for path in files:
        code = int(re.sub(r"\D", "", path.stem))
        excess, by_source, unassigned = shares(read_print(path))
        lines.append(f"excess_code{code} = {excess:.6g}")

        # Print the large sources, then the rest as one share
        rest = 0.0
        for source, share in sorted(by_source.items(), key=lambda item: -item[1]):
            if share >= PRINT_THRESHOLD * excess:
                lines.append(f"f_{source}_code{code} = {share:.6g}")
            else:
                rest += share
        lines.append(f"f_rest_code{code} = {rest:.6g}")

        # Sum by block (core, output stage, bias, each coil)
        blocks = {}
        for source, share in by_source.items():
            blocks[block_of(source)] = blocks.get(block_of(source), 0.0) + share
        for block, share in sorted(blocks.items()):
            lines.append(f"block_{block}_code{code} = {share:.6g}")
        lines.append(f"f_unassigned_code{code} = {unassigned:.6g}")
        worst_unassigned = max(worst_unassigned, abs(unassigned) / excess)
    lines.append(f"unassigned_share = {worst_unassigned:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lna.noise",
        description="Share of F-1 of every noise source from the noise bench's files.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder with noise_code*.txt (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        lines = report(args.folder)
    except (OSError, ValueError) as exc:
        print(f"lna.noise: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
