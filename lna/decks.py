# Deck assembly helpers

import math
import os
import re
import sys
from pathlib import Path


def log(message):
    print(message, file=sys.stderr, flush=True)


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def replace_once(pattern, replacement, text, what):
    result, count = re.subn(pattern, replacement, text, count=1, flags=re.M | re.I)
    if count != 1:
        raise RuntimeError(f"the netlist has no {what}")
    return result


def subckt_span(text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise RuntimeError(f"the netlist has no subcircuit {cell}")
    return match


def add_to_subckt(text, cell, lines):
    match = subckt_span(text, cell)
    body = match.group(0)
    end = body.rfind("\n.ends") if "\n.ends" in body else body.lower().rfind("\n.ends")
    body = body[:end] + "\n" + "\n".join(lines) + body[end:]
    return text[:match.start()] + body + text[match.end():]


def subckt_nodes(text, cell):
    body = subckt_span(text, cell).group(0)
    nodes = set()
    for line in body.splitlines()[1:]:
        if line.strip() and line[0] not in "*.+":
            nodes.update(line.split()[1:])
    nodes.update(body.splitlines()[0].split()[2:])
    return nodes


def name_cascode_node(text):
    """Call M1's drain net casc in the core, whatever the extraction named it."""
    match = subckt_span(text, "lna_core")
    body = match.group(0)
    drains = set()
    for line in body.splitlines()[1:]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and words[5].lower() == "sg13_lv_nmos" \
                and words[2] == "rfg" and "rfs" in (words[1], words[3]):
            drains.add(words[3] if words[1] == "rfs" else words[1])
    if len(drains) != 1:
        raise RuntimeError(f"M1's fingers in lna_core have drains on {sorted(drains) or 'no net'}")
    drain = drains.pop()
    if drain == "casc":
        return text
    if "casc" in subckt_nodes(text, "lna_core"):
        raise RuntimeError(f"lna_core has a net casc apart from M1's drain {drain}")
    body = re.sub(rf"(?<=\s){re.escape(drain)}(?=\s|$)", "casc", body, flags=re.M)
    return text[:match.start()] + body + text[match.end():]


def write_spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def read_prints(output, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, flags=re.M | re.I)
        if not match:
            raise RuntimeError(f"ngspice printed no value of {name}")
        values[name] = float(match.group(1))
        if not math.isfinite(values[name]):
            raise RuntimeError(f"{name} is not finite")
    return values
