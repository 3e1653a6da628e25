"""Noise shares and missing noise sources, from ngspice's .noise."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Sources whose share is printed alone; the rest are summed into one printed share
PRINT_THRESHOLD = 1e-3

# Names may hold spaces, as in "onoise_n.x1.nr1_body thermal noise"
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")

# Lines of ngspice's 'listing expand', as in "  1303 : n.xdut.xout.xrp.nr1 ..."
LISTING_LINE = re.compile(r"^\s*\d+ : (.*)$")
LISTING_FILE = "devices.txt"

# A transistor is an RF transistor when one of its terminals is on the signal path below,
# whatever model or rfmode it has. The nets come from the netlist alone, so a device that
# prints no noise is still judged, and the set is the same at every code and corner.
RF_NETS = {"xdut.rfg", "xdut.rfs", "xdut.xcore.casc", "xdut.rfd", "xdut.xout.gate_n", "xdut.xout.gate_p",
           "xdut.xout.out"}

# Model types of the kit's OSDI devices
TRANSISTOR_MODELS = ("psp103va", "pspnqs103va")
RESISTOR_MODELS = ("r3_cmc",)

# Noise terms that each kind of source must hold above zero
TRANSISTOR_TERMS = ("rgate", "rbulk")
WELL_TERM = "rwell"
RESISTOR_TERMS = {"r": "thermal", "r3_cmc": "body thermal noise"}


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
    """F-1 and each source's share of it."""
    for name in ("excess", "onoise_spectrum"):
        if name not in values:
            raise NoiseError(f"no {name} in the noise file")
    excess = values["excess"]
    total = values["onoise_spectrum"] ** 2
    if excess <= 0 or total <= 0:
        raise NoiseError(f"excess {excess} and output noise {total} must be positive")
    scale = excess / total
    by_source = {source: power * scale for source, power in contributions(values).items()}
    return excess, by_source


@dataclass(frozen=True)
class Device:
    """A primitive of the expanded netlist, as ngspice names it (n.xdut.xout.xmo.nsg13_lv_nmos)."""
    name: str
    kind: str
    nodes: tuple
    model_type: str

    @property
    def in_macro(self):
        return self.name.split(".")[1:2] == ["xdut"]

    @property
    def is_rf(self):
        return self.kind == "transistor" and any(node in RF_NETS for node in self.nodes)


def read_listing(path):
    """Transistors and resistors of an ngspice 'listing expand' file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such device listing")
    models = {}
    cards = []
    ended = False
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, 1):
        # Skip the title and blank lines
        if not line.strip() or (number == 1 and line.strip().startswith("*")):
            continue
        match = LISTING_LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not a listing line: {line.strip()[:80]!r}")
        words = match.group(1).split()
        if not words:
            raise NoiseError(f"{path}:{number}: empty listing line")
        first = words[0].lower()
        if first == ".end":
            ended = True
        elif first == ".model":
            if len(words) < 3:
                raise NoiseError(f"{path}:{number}: .model without a type")
            models[words[1].lower()] = words[2].lower()
        elif not first.startswith((".", "*")):
            cards.append((number, [word.lower() for word in words]))
    if not ended:
        raise NoiseError(f"{path}: the listing has no .end, so it may be cut short")

    devices = []
    for number, words in cards:
        letter = words[0][0]
        if letter not in "mnr":
            continue
        fields = []
        for word in words[1:]:
            if "=" in word:
                break
            fields.append(word)
        if letter == "r":
            if len(fields) < 2:
                raise NoiseError(f"{path}:{number}: resistor {words[0]} has no two nodes")
            devices.append(Device(words[0], "resistor", tuple(fields[:2]), "r"))
            continue

        # MOS and OSDI devices name their model after the nodes
        if len(fields) < 5:
            raise NoiseError(f"{path}:{number}: {words[0]} has no four nodes and a model")
        model = fields[-1]
        model_type = "mos" if letter == "m" else models.get(model)
        if model_type is None:
            raise NoiseError(f"{path}:{number}: {words[0]} uses model {model}, which the listing does not define")
        if letter == "m" or model_type in TRANSISTOR_MODELS:
            devices.append(Device(words[0], "transistor", tuple(fields[:4]), model_type))
        elif model_type in RESISTOR_MODELS:
            devices.append(Device(words[0], "resistor", tuple(fields[:-1]), model_type))
        elif words[0].split(".")[1:2] == ["xdut"]:
            raise NoiseError(f"{path}:{number}: {words[0]} has model type {model_type}, "
                             "which is neither a transistor nor a resistor that the count knows")

    # Refuse a listing in which the count would find nothing to judge
    macro = [device for device in devices if device.in_macro]
    if not any(device.is_rf for device in macro):
        raise NoiseError(f"{path}: no transistor of the macro has a terminal on {', '.join(sorted(RF_NETS))}")
    if not any(device.kind == "resistor" for device in macro):
        raise NoiseError(f"{path}: the macro has no resistor")
    return devices


def missing_terms(device, values):
    """Noise terms that the device lacks or holds at zero."""
    def term(part):
        return values.get(f"onoise_{device.name}_{part}")

    if device.kind == "transistor":
        parts = list(TRANSISTOR_TERMS)
        if term(WELL_TERM) is not None:
            parts.append(WELL_TERM)
    else:
        parts = [RESISTOR_TERMS[device.model_type]]
    return [part for part in parts if not (term(part) or 0.0) > 0.0]


def missing_sources(devices, values):
    """{device name: missing terms} over the macro's RF transistors and resistors."""
    missing = {}
    for device in devices:
        if not device.in_macro or not (device.is_rf or device.kind == "resistor"):
            continue
        parts = missing_terms(device, values)
        if parts:
            missing[device.name] = parts
    return missing


def block_of(source):
    return source.split("_")[0]


def log(message):
    print(f"lna.noise: {message}", file=sys.stderr, flush=True)


def report(folder):
    files = sorted(Path(folder).glob("noise_code*.txt"),
                   key=lambda path: int(re.sub(r"\D", "", path.stem)))
    if not files:
        raise NoiseError(f"{folder}: no noise_code*.txt files")
    devices = read_listing(Path(folder) / LISTING_FILE)
    macro = [device for device in devices if device.in_macro]
    lines = [f"rf_transistors = {sum(device.is_rf for device in macro)}",
             f"macro_resistors = {sum(device.kind == 'resistor' for device in macro)}"]
    worst_missing = 0
    for path in files:
        code = int(re.sub(r"\D", "", path.stem))
        values = read_print(path)
        excess, by_source = shares(values)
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

        # Count the RF transistors and resistors whose noise the models leave out
        missing = missing_sources(devices, values)
        for name, parts in sorted(missing.items()):
            log(f"code {code}: {name} has no noise from {', '.join(parts)}")
        lines.append(f"missing_sources_code{code} = {len(missing)}")
        worst_missing = max(worst_missing, len(missing))
    lines.append(f"missing_sources = {worst_missing}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lna.noise",
        description="Share of F-1 of every noise source and the count of missing sources "
                    "from the noise bench's files.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help=f"folder with noise_code*.txt and {LISTING_FILE} (default $SIGNOFF_DIR)")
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
