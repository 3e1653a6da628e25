# Finger merge of the extracted core

import argparse
import os
import re
import sys
from decimal import Decimal

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
GDS_LAYERS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0)}
AREAS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
EXT_RECORDS = {
    "timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "node", "attr",
    "cap", "subcap", "equiv", "merge", "substrate", "port", "use", "killnode", "resist", "distance",
    "abstract", "device", "fet",
}
TOLERANCE = Decimal("1e-5")


class MergeError(Exception):
    pass


def fail(message):
    raise MergeError(message)


# Numbers

def value(text, where):
    """A SPICE number with an optional scale suffix, as an exact Decimal in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        fail(f"{where}: can't read the value {text!r}")
    return Decimal(match[1]).scaleb(SUFFIXES[match[2] or ""])


def written(number, suffix):
    """An exact Decimal in base units, written with the given suffix."""
    if number == 0:
        return "0"
    scaled = number.scaleb(-SUFFIXES[suffix]).normalize()
    return f"{scaled:f}{suffix}"


def close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b)) or abs(a - b) < Decimal("1e-24")


# The SPICE netlists

def logical_lines(path):
    """(line number, logical line, raw text) with continuation lines joined."""
    try:
        raw_lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"can't read {path}: {error.strerror}")
    lines = []
    for number, raw in enumerate(raw_lines, 1):
        raw_text = raw
        raw = re.sub(r"\s\$.*$", "", raw)  # an inline comment
        if raw.startswith("+"):
            if not lines or lines[-1][1] is None:
                fail(f"{path}:{number}: a continuation line with nothing to continue")
            first, text, raws = lines[-1]
            lines[-1] = (first, text + " " + raw[1:].strip(), raws + [raw_text])
        elif not raw.strip() or raw.lstrip().startswith("*"):
            lines.append((number, None, [raw_text]))
        else:
            lines.append((number, raw.strip(), [raw_text]))
    return lines


def read_netlist(path):
    """One flat subcircuit: its name, ports, MOS instances and the other lines in order."""
    netlist = {"path": path, "name": None, "ports": None, "items": [], "mos": []}
    inside = ended = False
    for number, text, raws in logical_lines(path):
        where = f"{path}:{number}"
        item = {"raw": raws, "kind": "text"}
        netlist["items"].append(item)
        if text is None:
            continue
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or ended or len(words) < 2:
                fail(f"{where}: a second or empty .subckt")
            if any("=" in w for w in words[2:]):
                fail(f"{where}: subcircuit parameters are not expected")
            netlist["name"], netlist["ports"] = words[1], words[2:]
            inside = True
        elif head == ".ends":
            if not inside:
                fail(f"{where}: .ends with no .subckt")
            inside, ended = False, True
        elif not inside:
            fail(f"{where}: can't read {text!r} outside the subcircuit")
        elif head[0] == "x":
            item.update(read_instance(words, where))
            if item["kind"] == "mos":
                item["index"] = len(netlist["mos"])
                netlist["mos"].append(item)
        elif head[0] in "cr":
            if len(words) < 4 or any("=" in w for w in words[:3]):
                fail(f"{where}: can't read the element {text!r}")
            value(words[3], where)
            for word in words[4:]:
                if "=" not in word:
                    fail(f"{where}: can't read {word!r} in {text!r}")
            item["kind"] = "element"
        else:
            fail(f"{where}: can't read {text!r}")
    if netlist["name"] is None or not ended:
        fail(f"{path}: no complete .subckt")
    return netlist


def read_instance(words, where):
    nodes = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if words[1:len(nodes) + 1] != nodes:
        fail(f"{where}: a node after the parameters in {' '.join(words)!r}")
    if len(nodes) < 2:
        fail(f"{where}: can't read the instance {' '.join(words)!r}")
    model = nodes[-1]
    if model.lower() not in MOS_MODELS:
        return {"kind": "other", "name": words[0], "model": model.lower()}
    if len(nodes) != 5:
        fail(f"{where}: a MOS instance needs 4 terminals: {' '.join(words)!r}")
    values, order = {}, []
    for param in params:
        key, _, text = param.partition("=")
        key = key.lower()
        if not key or not text or key in values:
            fail(f"{where}: can't read the parameter {param!r}")
        values[key] = text
        order.append(key)
    for key in ("w", "l") + AREAS:
        if key not in values:
            fail(f"{where}: {words[0]} has no {key}")
    for key in ("m", "nf", "mult"):
        if key in values:
            fail(f"{where}: {words[0]} has {key}=, which this script does not merge")
    if "ng" in values and value(values["ng"], where) != 1:
        fail(f"{where}: {words[0]} already has ng={values['ng']}")
    numbers = {key: value(values[key], where) for key in ("w", "l") + AREAS}
    d, g, s, b = nodes[:4]
    return {
        "kind": "mos", "name": words[0], "d": d, "g": g, "s": s, "b": b, "model": model.lower(),
        "values": numbers, "params": values, "order": order, "where": where,
    }


# Magic's extraction

def read_unit(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"can't read {path}: {error.strerror}")
    units = re.findall(r"^UNIT\s+(\S+)\s*$", text, re.M)
    if len(units) != 1:
        fail(f"{path}: expected one UNIT line, found {len(units)}")
    return value(units[0], path)


def read_ext(path):
    """Magic's flat.ext: the length scale and every device with its position and terminals."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"can't read {path}: {error.strerror}")
    scale, devices = None, []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        words = re.findall(r'"[^"]*"|\S+', line)
        if words[0] not in EXT_RECORDS:
            fail(f"{where}: can't read {line!r}")
        if words[0] == "scale":
            if len(words) != 4 or scale is not None:
                fail(f"{where}: can't read the scale line {line!r}")
            # rscale, cscale, lscale: lengths are in units of lscale centimicrons
            scale = value(words[3], where) * Decimal("0.01")
        elif words[0] == "device":
            devices.append(read_device(words, where))
        elif words[0] in ("node", "substrate"):
            # node "name" R C x y type then areas and perimeters
            if len(words) < 7 or not all(re.fullmatch(r"-?\d+(\.\d*)?", w) for w in words[2:6] + words[7:]):
                fail(f"{where}: can't read the {words[0]} line {line!r}")
            unquote(words[1], where)
        elif words[0] == "cap":
            if len(words) != 4 or not re.fullmatch(r"-?\d+(\.\d*)?([eE][-+]?\d+)?", words[3]):
                fail(f"{where}: can't read the cap line {line!r}")
            unquote(words[1], where), unquote(words[2], where)
        elif words[0] == "equiv":
            if len(words) != 3:
                fail(f"{where}: can't read the equiv line {line!r}")
            unquote(words[1], where), unquote(words[2], where)
        elif words[0] == "fet":
            fail(f"{where}: an old-style fet record, which this script does not read")
    if scale is None:
        fail(f"{path}: no scale line")
    return scale, devices


def read_device(words, where):
    line = " ".join(words)
    if len(words) < 8:
        fail(f"{where}: can't read the device {line!r}")
    try:
        box = [int(w) for w in words[3:7]]
    except ValueError:
        fail(f"{where}: can't read the device's position in {line!r}")
    rest = words[7:]
    params = {}
    while rest and not rest[0].startswith('"'):
        key, sign, text = rest.pop(0).partition("=")
        if not sign or key in params:
            fail(f"{where}: can't read the parameter {key!r} in {line!r}")
        params[key] = text
    if not rest:
        fail(f"{where}: the device has no substrate in {line!r}")
    device = {"class": words[1], "model": words[2].lower(), "box": box, "where": where, "params": params}
    device["sub"] = unquote(rest.pop(0), where)
    terminals = []
    while rest:
        if len(rest) < 3:
            fail(f"{where}: a terminal is cut short in {line!r}")
        name, length, attrs = rest[:3]
        rest = rest[3:]
        if not re.fullmatch(r"-?\d+", length):
            fail(f"{where}: can't read the terminal length {length!r} in {line!r}")
        if attrs == "0":
            area = None
        elif re.fullmatch(r"\d+,\d+", attrs):
            area = tuple(int(v) for v in attrs.split(","))
        else:
            fail(f"{where}: can't read the terminal attributes {attrs!r} in {line!r}")
        terminals.append((unquote(name, where), area))
    device["terminals"] = terminals
    if device["model"] in MOS_MODELS:
        if device["class"] != "msubckt":
            fail(f"{where}: a {device['model']} extracted as {device['class']}, not msubckt")
        if len(terminals) != 3:
            fail(f"{where}: a MOS needs a gate, a source and a drain in {line!r}")
        for key in ("l", "w"):
            if not re.fullmatch(r"\d+", params.get(key, "")):
                fail(f"{where}: can't read {key} in {line!r}")
    return device


def unquote(word, where):
    if len(word) < 2 or word[0] != '"' or word[-1] != '"':
        fail(f"{where}: expected a quoted node name, found {word!r}")
    return word[1:-1]


# The layout

def read_pcells(path, top_name):
    """Each MOS PCell instance in the top cell: its box, its gates and its kind, in um."""
    try:
        import klayout.db as db
    except ImportError:
        fail("this Python has no klayout module: run the script with $PYTHON_EXE")
    if not os.path.isfile(path):
        fail(f"can't read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != top_name:
        fail(f"{path}: the top cell is {', '.join(t.name for t in tops)}, not {top_name}")
    top = tops[0]
    layers = {name: layout.find_layer(*pair) for name, pair in GDS_LAYERS.items()}
    pcells = []
    for instance in top.each_inst():
        if instance.is_regular_array():
            fail(f"{path}: an array of {instance.cell.name}, which this script does not read")
        cell = instance.cell

        def region(name):
            index = layers[name]
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index))

        gates = (region("activ") & region("poly")).merged()
        if gates.is_empty():
            continue
        trans = instance.dcplx_trans
        boxes = [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in gates.each()]
        box = instance.dbbox()
        pcells.append({
            "cell": cell.name, "box": box, "gates": boxes,
            "where": f"{cell.name} at x {box.left:.3f} to {box.right:.3f}, y {box.bottom:.3f} to {box.top:.3f} um",
            "kind": "pmos" if not region("psd").is_empty() else "nmos",
        })
    if not pcells:
        fail(f"{path}: no MOS PCell in the top cell {top_name}")
    return pcells


# Correspondence of the inputs

def name_map(netlist, flat):
    """Magic's net names to the final ones, from the same devices in the same order."""
    if len(netlist["mos"]) != len(flat["mos"]):
        fail(f"{netlist['path']} has {len(netlist['mos'])} MOS instances and {flat['path']} {len(flat['mos'])}")
    others = sorted(i["model"] for i in netlist["items"] if i["kind"] == "other")
    if others != sorted(i["model"] for i in flat["items"] if i["kind"] == "other"):
        fail(f"{netlist['path']} and {flat['path']} hold different non-MOS instances")
    forward, backward = {}, {}
    for final, magic in zip(netlist["mos"], flat["mos"]):
        where = f"{final['where']} against {magic['where']}"
        if final["name"] != magic["name"] or final["model"] != magic["model"]:
            fail(f"{where}: {final['name']} {final['model']} against {magic['name']} {magic['model']}")
        for key in ("w", "l") + AREAS:
            if not close(final["values"][key], magic["values"][key]):
                fail(f"{where}: {final['name']} has {key}={final['params'][key]} against {magic['params'][key]}")
        for terminal in "dgsb":
            a, b = magic[terminal], final[terminal]
            if forward.setdefault(a, b) != b:
                fail(f"{where}: Magic's net {a} is both {forward[a]} and {b}")
            if backward.setdefault(b, a) != a:
                fail(f"{where}: net {b} is both Magic's {backward[b]} and {a}")
    return forward


def final_device(device, names, unit):
    """An ext device in final names, with lengths in metres and areas where Magic gave them."""
    where = device["where"]

    def net(name):
        if name not in names:
            fail(f"{where}: Magic's net {name} is on no device of flat.spice")
        return names[name]

    (gate, _), (source, source_area), (drain, drain_area) = device["terminals"]
    length = unit * Decimal("1e-6")
    known = {}
    for area, keys in ((source_area, ("as", "ps")), (drain_area, ("ad", "pd"))):
        if area is not None:
            known[keys[0]] = area[0] * length * length
            known[keys[1]] = area[1] * length
    x0, y0, x1, y1 = device["box"]
    return {
        "where": where, "model": device["model"],
        "w": int(device["params"]["w"]) * length, "l": int(device["params"]["l"]) * length,
        "d": net(drain), "g": net(gate), "s": net(source), "b": net(device["sub"]), "known": known,
        "point": (float((x0 + x1) * unit / 2), float((y0 + y1) * unit / 2)),
    }


def signature(instance):
    values = tuple(instance["values"][k] for k in ("w", "l") + AREAS)
    others = tuple(sorted((k, v) for k, v in instance["params"].items() if k not in ("w", "l") + AREAS))
    return (instance["model"], instance["d"], instance["g"], instance["s"], instance["b"], values, others)


def compatible(device, instance):
    if (device["model"], device["d"], device["g"], device["s"], device["b"]) != \
            (instance["model"], instance["d"], instance["g"], instance["s"], instance["b"]):
        return False
    if not (close(device["w"], instance["values"]["w"]) and close(device["l"], instance["values"]["l"])):
        return False
    return all(close(v, instance["values"][k]) for k, v in device["known"].items())


def match(devices, instances):
    """Pair each ext device with one instance of the netlist that it can be (Kuhn's matching)."""
    by_key = {}
    for index, instance in enumerate(instances):
        by_key.setdefault((instance["model"], instance["d"], instance["g"], instance["s"], instance["b"]), []).append(index)
    candidates = []
    for device in devices:
        found = [i for i in by_key.get((device["model"], device["d"], device["g"], device["s"], device["b"]), [])
                 if compatible(device, instances[i])]
        if not found:
            fail(f"{device['where']}: no instance of the netlist is this {device['model']} "
                 f"d={device['d']} g={device['g']} s={device['s']} b={device['b']} w={written(device['w'], 'u')}")
        candidates.append(found)
    owner = [None] * len(instances)
    for start in sorted(range(len(devices)), key=lambda d: len(candidates[d])):
        # breadth-first search for an augmenting path
        parent, queue, seen, end = {start: None}, [start], set(), None
        while queue and end is None:
            d = queue.pop(0)
            for i in candidates[d]:
                if i in seen:
                    continue
                seen.add(i)
                if owner[i] is None:
                    end = (d, i)
                    break
                parent[owner[i]] = (d, i)
                queue.append(owner[i])
        if end is None:
            fail(f"{devices[start]['where']}: the ext devices and the netlist's instances don't pair up")
        d, i = end
        while True:
            previous = owner[i]
            owner[i] = d
            step = parent[d]
            if step is None:
                break
            d, i = step
    paired = [None] * len(devices)
    for i, d in enumerate(owner):
        if d is not None:
            paired[d] = i
    return paired, candidates


# Grouping and merging

def assign(devices, pcells):
    groups = [[] for _ in pcells]
    for index, device in enumerate(devices):
        x, y = device["point"]
        holders = [p for p, pcell in enumerate(pcells)
                   if pcell["box"].left < x < pcell["box"].right and pcell["box"].bottom < y < pcell["box"].top]
        if not holders:
            fail(f"{device['where']}: the finger at ({x:.3f}, {y:.3f}) um is in no PCell of the layout")
        if len(holders) > 1:
            names = ", ".join(pcells[p]["where"] for p in holders)
            fail(f"{device['where']}: the finger at ({x:.3f}, {y:.3f}) um is in {len(holders)} PCells: {names}")
        pcell = pcells[holders[0]]
        if not any(g.left < x < g.right and g.bottom < y < g.top for g in pcell["gates"]):
            fail(f"{device['where']}: the finger at ({x:.3f}, {y:.3f}) um is on no gate of {pcell['where']}")
        if MOS_MODELS[device["model"]] != pcell["kind"]:
            fail(f"{device['where']}: a {device['model']} in the {pcell['kind']} PCell {pcell['where']}")
        groups[holders[0]].append(index)
    return groups


def merge(pcell, fingers):
    """One instance from the netlist instances of one PCell's fingers."""
    where = pcell["where"]
    fingers = sorted(fingers, key=lambda f: f["index"])
    first = fingers[0]
    for finger in fingers[1:]:
        for key in ("model", "g", "b"):
            if finger[key] != first[key]:
                fail(f"{where}: its fingers have {key} {first[key]} ({first['name']}) and {finger[key]} ({finger['name']})")
        if {finger["d"], finger["s"]} != {first["d"], first["s"]}:
            fail(f"{where}: its fingers have source and drain {first['d']}/{first['s']} ({first['name']}) "
                 f"and {finger['d']}/{finger['s']} ({finger['name']})")
        for key in ("w", "l"):
            if finger["values"][key] != first["values"][key]:
                fail(f"{where}: its fingers have {key}={first['params'][key]} ({first['name']}) "
                     f"and {finger['params'][key]} ({finger['name']})")
        others = {k: v for k, v in finger["params"].items() if k not in ("w", "l") + AREAS}
        if others != {k: v for k, v in first["params"].items() if k not in ("w", "l") + AREAS}:
            fail(f"{where}: its fingers {first['name']} and {finger['name']} have different parameters")
    # the source is the terminal on the bulk where one of them is, else the side of most fingers,
    # else the side of the first finger in the netlist, whose name the instance keeps
    a, b = first["d"], first["s"]
    if (a == first["b"]) != (b == first["b"]):
        drain, source = (b, a) if a == first["b"] else (a, b)
    else:
        same = sum(1 for f in fingers if (f["d"], f["s"]) == (a, b))
        drain, source = (a, b) if 2 * same >= len(fingers) else (b, a)
    sums = dict.fromkeys(AREAS, Decimal(0))
    for finger in fingers:
        v = finger["values"]
        if (finger["d"], finger["s"]) == (drain, source):
            sums["ad"] += v["ad"]; sums["pd"] += v["pd"]; sums["as"] += v["as"]; sums["ps"] += v["ps"]
        else:
            sums["ad"] += v["as"]; sums["pd"] += v["ps"]; sums["as"] += v["ad"]; sums["ps"] += v["pd"]
    width = sum((f["values"]["w"] for f in fingers), Decimal(0))
    params = []
    for key in first["order"]:
        if key in AREAS:
            params.append(f"{key}={written(sums[key], 'p' if key[0] == 'a' else 'u')}")
        elif key == "w":
            params.append(f"w={written(width, 'u')}")
        elif key == "ng":
            continue
        else:
            params.append(f"{key}={first['params'][key]}")
        if key == "l":
            params.append(f"ng={len(fingers)}")
    name = first["name"]
    line = " ".join([name, drain, first["g"], source, first["b"], first["model"]] + params)
    return {"line": line, "name": name, "drain": drain, "source": source, "gate": first["g"],
            "width": width, "fingers": len(fingers), "sums": sums}


def run(netlist_path, flat_spice, flat_ext, log_path, gds_path, output):
    netlist = read_netlist(netlist_path)
    flat = read_netlist(flat_spice)
    unit = read_unit(log_path)
    scale, ext = read_ext(flat_ext)
    if not close(unit, scale):
        fail(f"{log_path} gives UNIT {unit} um and {flat_ext} a scale of {scale} um")
    names = name_map(netlist, flat)

    ext_models = sorted(d["model"] for d in ext if d["model"] not in MOS_MODELS)
    net_models = sorted(i["model"] for i in netlist["items"] if i["kind"] == "other")
    if ext_models != net_models:
        fail(f"{flat_ext} has non-MOS devices {ext_models} and {netlist_path} {net_models}")
    devices = [final_device(d, names, scale) for d in ext if d["model"] in MOS_MODELS]
    instances = netlist["mos"]
    if len(devices) != len(instances):
        fail(f"{flat_ext} has {len(devices)} MOS devices and {netlist_path} {len(instances)}")
    paired, candidates = match(devices, instances)

    pcells = read_pcells(gds_path, netlist["name"])
    groups = assign(devices, pcells)
    merged, replaced = [], {}
    for pcell, group in zip(pcells, groups):
        where = pcell["where"]
        if len(group) != len(pcell["gates"]):
            fail(f"{where}: {len(pcell['gates'])} gates in the layout but {len(group)} extracted fingers in its box")
        if len(group) == 1:
            continue
        for d in group:
            # a finger that could be any of several different instances can't be placed
            if len({signature(instances[i]) for i in candidates[d]}) > 1:
                fail(f"{devices[d]['where']}: this finger of {where} could be any of "
                     f"{', '.join(instances[i]['name'] for i in candidates[d])}, which differ")
        fingers = [instances[paired[d]] for d in group]
        result = merge(pcell, fingers)
        result["cell"] = pcell["cell"]
        merged.append(result)
        for finger in fingers:
            replaced[finger["index"]] = result

    lines = [f"* {netlist['name']}, extracted by Magic, with the fingers of each drawn PCell merged "
             f"into one instance by layout/merge_fingers.py"]
    written_out = set()
    for item in netlist["items"]:
        if item["kind"] == "mos" and item["index"] in replaced:
            result = replaced[item["index"]]
            if id(result) not in written_out:
                lines.append(result["line"])
                written_out.add(id(result))
            continue
        lines += item["raw"]
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return {"instances": len(instances), "pcells": len(pcells), "merged": merged, "output": output}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of each drawn MOS PCell of an extracted netlist into one instance.")
    parser.add_argument("--cell", default="lna_core", help="the extracted cell (default lna_core)")
    parser.add_argument("--config", default=None, help="the signoff configuration's name (default: the cell)")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--extraction", help="Magic's folder, default build/signoff/CONFIG.extract.CELL/cells/CELL")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--output", help="default build/extracted/CELL.merged.spice")
    args = parser.parse_args(argv)
    cell, config = args.cell, args.config or args.cell
    netlist = args.netlist or f"build/extracted/{cell}.spice"
    folder = args.extraction or f"build/signoff/{config}.extract.{cell}/cells/{cell}"
    gds = args.gds or f"build/layout/{cell}.gds"
    output = args.output or f"build/extracted/{cell}.merged.spice"
    try:
        result = run(netlist, os.path.join(folder, "flat.spice"), os.path.join(folder, "flat.ext"),
                     os.path.join(folder, "extract.log"), gds, output)
    except MergeError as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr, flush=True)
        return 1
    for m in result["merged"]:
        print(f"merge_fingers.py: {m['name']} ({m['cell']}) d={m['drain']} g={m['gate']} s={m['source']} "
              f"ng={m['fingers']} w={written(m['width'], 'u')}")
    fingers = sum(m["fingers"] for m in result["merged"])
    print(f"merge_fingers.py: {result['instances']} extracted MOS instances in {result['pcells']} PCells, "
          f"{fingers} fingers merged into {len(result['merged'])} instances, wrote {result['output']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
