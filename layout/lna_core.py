# LNA core layout

import itertools
import math
import os
import re
import sys

import klayout.db as db

SCHEMATICS = ["ip/lna_core.spice", "ip/lna_dac.spice"]
TOP = "lna_core"
OUTPUT = os.environ.get("LNA_CORE_GDS", "build/layout/lna_core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal2.pin": (10, 2), "metal2.text": (10, 25), "metal3.pin": (30, 2), "metal3.text": (30, 25),
}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RF_NETS = {"rfg", "rfs", "rfd", "casc"}
RAILS = {"nmos": "vss", "pmos": "vdd"}

GRID = 0.005
SEGMENT_GAP = 0.6
# The most fingers in one PCell of the input row. M1 is drawn half on each side of the
# replica, each half as PCells of at most this many fingers. The RF model counts its
# gate-resistance offset once per PCell, so more, smaller PCells lower M1's gate resistance.
INPUT_ROW_FINGERS = 4
# The input and cascode rows have their gates contacted at both ends of the fingers: a
# second poly bar beyond the stripe ends, joined to the first by a Metal1 strap at each
# end of the segment. The drops of the stripes cross it on Metal2 jumpers.
RF_SEGMENT_GAP = 1.4
SIDE_STRAP = 0.4
SECOND_BAR_REACH = 1.1
VIA = 0.19
VIA_SPACE = 0.22
TRACK_SPACE = 0.4
CHANNEL_MARGIN = 0.5
BANK_WIDTH = 90.0
LATCHUP_REACH = 19.5
COLUMN_WIDTH = 0.6
COLUMN_GAP = 0.6


def fail(message):
    print(f"lna_core.py: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"can't read the value {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1)


# Read the schematics

def read_subcircuits(paths):
    subcircuits, lines = {}, []
    for path in paths:
        for raw in open(path):
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = subcircuits[words[1].lower()] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "elements": []}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["elements"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets, prefix=""):
    devices = []
    for words in subcircuits[name]["elements"]:
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        values = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        model, nodes = nodes[-1], nodes[:-1]
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in MODELS:
            fingers = int(number(values.get("ng", "1")))
            copies = int(number(values.get("m", "1")))
            devices.append({
                "name": prefix + words[0].lower(), "kind": MODELS[model], "d": mapped[0], "g": mapped[1], "s": mapped[2],
                "b": mapped[3], "w": snap(number(values["w"]) * 1e6 / fingers), "l": snap(number(values["l"]) * 1e6),
                "fingers": fingers * copies, "core": not prefix,
            })
        elif model in subcircuits:
            child = subcircuits[model]
            devices += flatten(subcircuits, model, dict(zip(child["ports"], mapped)), prefix + words[0].lower() + "_")
        else:
            fail(f"{words[0]} is a {model}, which this script does not draw")
    return devices


subcircuits = read_subcircuits(SCHEMATICS)
ports = subcircuits[TOP]["ports"]
devices = flatten(subcircuits, TOP, {port: port for port in ports})
for device in devices:
    if device["b"] != RAILS[device["kind"]]:
        fail(f"{device['name']} has its bulk on {device['b']}")
print(f"lna_core.py: {len(devices)} devices, {sum(d['fingers'] for d in devices)} fingers")


# Chain fingers into segments that share source and drain stripes

def chain(fingers):
    segments = []
    for index, (d, g, s) in enumerate(fingers):
        last = segments[-1] if segments else None
        if last and last["gate"] == g and last["stripes"][-1] in (d, s):
            last["stripes"].append(s if last["stripes"][-1] == d else d)
            continue
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        first = [s, d]
        if following and following[1] == g and d not in following[::2] and s in following[::2]:
            first = [d, s]
        segments.append({"gate": g, "stripes": first})
    return segments


def single(fingers):
    return [{"gate": g, "stripes": [s, d]} for d, g, s in fingers]


def dummy(kind):
    rail = RAILS[kind]
    return {"gate": rail, "stripes": [rail, rail], "dummy": True}


# Arrange the rows

def pieces(terminals, count, most):
    """count fingers on the same terminals, chained into PCells of at most `most` fingers."""
    segments = []
    for start in range(0, count, most or max(count, 1)):
        segments += chain([terminals] * min(most or count, count - start))
    return segments


def rf_row(members, most=None):
    """Main device split in two halves around the others, a dummy at each end.

    `most` caps the fingers in one PCell, so a half may be drawn as several PCells.
    """
    if not members:
        return None
    sizes = {(m["kind"], m["w"], m["l"]) for m in members}
    if len(sizes) > 1:
        fail(f"the RF row mixes finger sizes {sorted(sizes)}")
    kind, width, length = sizes.pop()
    main = max(members, key=lambda m: m["fingers"])
    others = [m for m in members if m is not main]
    terminals = (main["d"], main["g"], main["s"])
    left = main["fingers"] // 2
    segments = [dummy(kind)]
    segments += pieces(terminals, left, most)
    for other in others:
        segments += pieces((other["d"], other["g"], other["s"]), other["fingers"], most)
    segments += pieces(terminals, main["fingers"] - left, most)
    segments.append(dummy(kind))
    return {"kind": kind, "w": width, "l": length, "segments": segments, "gap": RF_SEGMENT_GAP, "second_bar": True}


def symmetric_slots(rows, columns):
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    slots = sorted(itertools.product(range(rows), range(columns)),
                   key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p))
    pairs, middle, seen = [], [], set()
    for slot in slots:
        if slot in seen:
            continue
        mirror = (rows - 1 - slot[0], columns - 1 - slot[1])
        seen |= {slot, mirror}
        (middle if mirror == slot else pairs).append((slot, mirror))
    return middle, pairs


def bank_shape(count, pitch):
    most = max(1, int(BANK_WIDTH // pitch) - 2)
    for rows in range(1, count + 1):
        if count % 2 and rows % 2 == 0:
            continue
        columns = math.ceil(count / rows)
        if count % 2 and columns % 2 == 0:
            columns += 1
        if columns <= most:
            return rows, columns
    return count, 1


def centroid_bank(members, pitch):
    """Common-centroid array: each device's units are placed in mirrored pairs about the centre."""
    kind = members[0]["kind"]
    count = sum(m["fingers"] for m in members)
    rows, columns = bank_shape(count, pitch)
    middle, pairs = symmetric_slots(rows, columns)
    grid = {}
    singles = []
    for member in sorted(members, key=lambda m: (m["fingers"], m["name"])):
        terminals = (member["d"], member["g"], member["s"])
        for _ in range(member["fingers"] // 2):
            a, b = pairs.pop(0)
            grid[a] = grid[b] = terminals
        if member["fingers"] % 2:
            singles.append(terminals)
    for terminals in singles:
        if middle:
            grid[middle.pop(0)[0]] = terminals
        else:
            a, b = pairs.pop(0)
            grid[a] = terminals
            middle.append((b, b))
    array = []
    for row in range(rows):
        fingers = [grid.get((row, column)) for column in range(columns)]
        segments = [dummy(kind)]
        segments += [single([f])[0] if f else dummy(kind) for f in fingers]
        segments.append(dummy(kind))
        array.append(segments)
    return array


def ordered_bank(members, pitch):
    """Switches in device order, chained where they share a stripe, wrapped to the bank width."""
    kind = members[0]["kind"]
    fingers = []
    for member in sorted(members, key=lambda m: (-m["fingers"], m["name"])):
        fingers += [(member["d"], member["g"], member["s"])] * member["fingers"]
    per_row = max(1, int(BANK_WIDTH // pitch) - 2)
    rows = math.ceil(len(fingers) / per_row)
    per_row = math.ceil(len(fingers) / rows)
    return [[dummy(kind)] + chain(fingers[i:i + per_row]) + [dummy(kind)] for i in range(0, len(fingers), per_row)]


# Open the layout and the kit's PCells

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(TOP)
layer = {name: layout.layer(*number_pair) for name, number_pair in LAYERS.items()}
pcells = {}


def pcell(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in pcells:
        params = {"w": f"{snap(width * fingers):.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            fail(f"the kit's {kind} PCell is not found (check KLAYOUT_PATH)")
        stripes = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(layer["metal1"]).each()})
        gates = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(layer["poly"]).each()})
        active = cell.bbox_per_layer(layer["activ"])
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            fail(f"the {kind} PCell {params} has {len(stripes)} stripes and {len(gates)} gates")
        pcells[key] = {
            "cell": cell, "width": active.width() * layout.dbu,
            "stripes": [(a * layout.dbu, b * layout.dbu) for a, b in stripes],
            "gates": [(a * layout.dbu, b * layout.dbu) for a, b in gates],
        }
    return pcells[key]


def tap(kind, width, height):
    params = {"w": f"{snap(width):.3f}u", "l": f"{snap(height):.3f}u"}
    cell = layout.create_cell("ptap1" if kind == "nmos" else "ntap1", "SG13_dev", params)
    if cell is None:
        fail("the kit's tap PCells are not found")
    return cell


def box(name, x0, y0, x1, y1, cell=None):
    (cell or top).shapes(layer[name]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def cuts(name, x0, y0, x1, y1, enclosure=0.06):
    """Fill a box with as many vias as fit."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * enclosure + VIA_SPACE) // (VIA + VIA_SPACE)))
    ny = max(1, int((y1 - y0 - 2 * enclosure + VIA_SPACE) // (VIA + VIA_SPACE)))
    sx = (x0 + x1) / 2 - (nx * VIA + (nx - 1) * VIA_SPACE) / 2
    sy = (y0 + y1) / 2 - (ny * VIA + (ny - 1) * VIA_SPACE) / 2
    for i, j in itertools.product(range(nx), range(ny)):
        x, y = snap(sx + i * (VIA + VIA_SPACE)), snap(sy + j * (VIA + VIA_SPACE))
        box(name, x, y, x + VIA, y + VIA)


def track_width(net):
    if net in RF_NETS:
        return 1.0
    if net in RAILS.values():
        return 0.8
    return 0.4


# Build the rows from the devices

core = [d for d in devices if d["core"]]
dac = [d for d in devices if not d["core"]]
lower = rf_row([d for d in core if d["g"] != "vdd"], INPUT_ROW_FINGERS)
upper = rf_row([d for d in core if d["g"] == "vdd"])

banks = {}
for device in dac:
    banks.setdefault((device["kind"], device["w"], device["l"]), []).append(device)
shortest = min(d["l"] for d in dac)
rows = []
for (kind, width, length), members in sorted(banks.items(), key=lambda item: (item[0][0] == "pmos", item[0][2], item[0][1])):
    pitch = pcell(kind, width, length, 1)["width"] + SEGMENT_GAP
    arrange = ordered_bank if length == shortest else centroid_bank
    for segments in arrange(members, pitch):
        rows.append({"kind": kind, "w": width, "l": length, "segments": segments})


# Place the segments of each row

def place(row):
    x, placed = 0.0, []
    gap = row.get("gap", SEGMENT_GAP)
    for segment in row["segments"]:
        cell = pcell(row["kind"], row["w"], row["l"], len(segment["stripes"]) - 1)
        placed.append(dict(segment, x=x, pcell=cell))
        x += cell["width"] + gap
    row["placed"] = placed
    row["width"] = x - gap


for row in [r for r in (lower, upper) if r] + rows:
    place(row)
if lower and upper:
    shift = (lower["width"] - upper["width"]) / 2
    for row in (lower, upper):
        offset = max(0.0, shift if row is upper else -shift)
        for segment in row["placed"]:
            segment["x"] += offset
        row["width"] += offset


def stripe_nets(row):
    return {net for s in row["placed"] for net in s["stripes"]}


def gate_nets(row):
    return {s["gate"] for s in row["placed"]}


# Stack taps, channels and rows from the bottom up

GATE_REACH = 0.51
bands = []


def channel(nets, rf_first=True):
    ordered = sorted(nets, key=lambda n: (n not in RF_NETS, n) if rf_first else (n in RF_NETS, n))
    return {"type": "channel", "tracks": ordered}


def stack_row(row, flipped=False):
    return {"type": "row", "row": row, "flipped": flipped}


if lower:
    bands.append({"type": "tap", "kind": lower["kind"]})
    bands.append(dict(channel(gate_nets(lower), rf_first=False), below=lower))
    bands.append(stack_row(lower))
    if upper:
        bands.append({"type": "merged", "lower": lower, "upper": upper})
        bands.append(stack_row(upper, flipped=True))
        bands.append(dict(channel(gate_nets(upper)), above=upper))
        bands.append({"type": "tap", "kind": upper["kind"]})
    else:
        bands.append(channel(stripe_nets(lower)))
for row in rows:
    bands.append({"type": "tap", "kind": row["kind"]})
    bands.append(dict(channel(gate_nets(row), rf_first=False), below=row))
    bands.append(stack_row(row))
    bands.append(channel(stripe_nets(row)))


# Order the tracks of the shared channel so that no drop from below meets one from above

def drops_of(row):
    found = []
    for segment in row["placed"]:
        for net, (a, b) in zip(segment["stripes"], segment["pcell"]["stripes"]):
            found.append((segment["x"] + a, segment["x"] + b, net))
    return found


def merged_order(low, high):
    below, above = stripe_nets(low), stripe_nets(high)
    shared = sorted(below & above)
    only_below = sorted(below - above, key=lambda n: (n not in RF_NETS, n))
    only_above = sorted(above - below, key=lambda n: (n in RF_NETS, n))
    low_drops, high_drops = drops_of(low), drops_of(high)
    for middle in itertools.permutations(shared):
        order = only_below + list(middle) + only_above
        rank = {net: i for i, net in enumerate(order)}
        clash = any(a0 - 0.5 < b1 and b0 - 0.5 < a1 and na != nb and rank[na] >= rank[nb]
                    for a0, a1, na in low_drops for b0, b1, nb in high_drops)
        if not clash:
            return order
    fail("no track order lets the two RF rows share their channel")


y = 0.0
for band in bands:
    if band["type"] == "merged":
        band.update(type="channel", tracks=merged_order(band["lower"], band["upper"]))
    if band["type"] == "tap":
        band["height"] = 1.0 if band["kind"] == "pmos" else 0.6
        band["y"] = y + CHANNEL_MARGIN
        y = band["y"] + band["height"] + CHANNEL_MARGIN
    elif band["type"] == "channel":
        position = y + CHANNEL_MARGIN
        band["y_of"] = {}
        for net in band["tracks"]:
            width = track_width(net)
            band["y_of"][net] = position + width / 2
            position += width + TRACK_SPACE
        y = position - TRACK_SPACE + CHANNEL_MARGIN
    else:
        row, flipped = band["row"], band["flipped"]
        reach = GATE_REACH + 0.1
        far = SECOND_BAR_REACH if row.get("second_bar") else 0.0
        band["base"] = y + (far if flipped else reach)
        y = band["base"] + row["w"] + (reach if flipped else far)

# Leave room between the substrate rows and the NWell
first_pmos = next((i for i, b in enumerate(bands) if b.get("kind") == "pmos" and b["type"] == "tap"), None)
if first_pmos is not None and first_pmos > 0:
    lift = 2.0
    for band in bands[first_pmos:]:
        for key in ("y", "base"):
            if key in band:
                band[key] += lift
        if "y_of" in band:
            band["y_of"] = {net: value + lift for net, value in band["y_of"].items()}
    y += lift
height = y


# Ring an NMOS row with tap columns where its middle lies too far from the tap strips.
# LU.b allows 20 um from any part of N+Activ to a substrate tie, less half a micron here.
ptap_bands = [b for b in bands if b["type"] == "tap" and b["kind"] == "nmos"]
for band in bands:
    if band["type"] != "row" or band["row"]["kind"] != "nmos":
        continue
    row = band["row"]
    bottom, top_edge = band["base"], band["base"] + row["w"]
    below = max((t["y"] + t["height"] for t in ptap_bands if t["y"] + t["height"] <= bottom), default=None)
    above = min((t["y"] for t in ptap_bands if t["y"] >= top_edge), default=None)
    if below is None:
        fail(f"the NMOS row at y = {bottom:.2f} um has no tap strip below it")
    if above is None:
        farthest = top_edge - below
    else:
        middle = min(max((below + above) / 2, bottom), top_edge)
        farthest = min(middle - below, above - middle)
    if farthest <= LATCHUP_REACH:
        continue
    if row is lower or row is upper:
        fail(f"the input rows lie {farthest:.2f} um from their tap strips")
    span = row["width"] + 2 * COLUMN_GAP
    if span / 2 > LATCHUP_REACH:
        fail(f"the NMOS row at y = {bottom:.2f} um is {row['width']:.1f} um wide, too wide for tap columns at its ends")
    for segment in row["placed"]:
        segment["x"] += COLUMN_WIDTH + COLUMN_GAP
    row["width"] += 2 * (COLUMN_WIDTH + COLUMN_GAP)
    row["columns"] = (below, above)


# Draw the rows: PCells, gate bars and drops into the channels

connections = {}   # net -> list of (channel id, x0, x1)
rail_taps = []     # (net, x1, y0, y1)


def channel_below(index):
    return next(b for b in reversed(bands[:index]) if b["type"] == "channel")


def channel_above(index):
    return next(b for b in bands[index + 1:] if b["type"] == "channel")


def drop(net, x0, x1, from_y, band):
    track_y = band["y_of"][net]
    half = track_width(net) / 2
    box("metal1", x0, from_y, x1, track_y - half if track_y > from_y else track_y + half)
    pad = max(0.0, (VIA + 0.1 - (x1 - x0)) / 2)
    connections.setdefault(net, []).append((id(band), x0 - pad, x1 + pad))
    band.setdefault("pads", {}).setdefault(net, []).append((x0 - pad, x1 + pad))


def draw_pads(band):
    """Merge the landing pads on each track, since pads of one net that nearly touch break the spacing rules."""
    for net, pads in band.get("pads", {}).items():
        track_y, half = band["y_of"][net], track_width(net) / 2
        merged = []
        for x0, x1 in sorted(pads):
            if merged and x0 < merged[-1][1] + 0.5:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        for x0, x1 in merged:
            box("metal1", x0, track_y - half, x1, track_y + half)
            cuts("via1", x0, track_y - half, x1, track_y + half, enclosure=0.05)


largest = 0.0
for index, band in enumerate(bands):
    if band["type"] == "tap":
        width = max(r["width"] for r in [b["row"] for b in bands if b["type"] == "row"])
        largest = max(largest, width)
        cell = tap(band["kind"], width, band["height"])
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, band["y"])))
        rail_taps.append((RAILS[band["kind"]], width, band["y"], band["y"] + band["height"]))
        continue
    if band["type"] != "row":
        continue
    row, flipped, base = band["row"], band["flipped"], band["base"]
    stripes_to = channel_below(index) if flipped else channel_above(index)
    gates_to = channel_above(index) if flipped else channel_below(index)

    def at(local):
        return base + row["w"] - local if flipped else base + local

    # draw the tap columns up to the strip above, or to the row's top, joined to the strips' Metal1
    if row.get("columns"):
        y0, y1 = row["columns"]
        column = tap("nmos", COLUMN_WIDTH, (base + row["w"] if y1 is None else y1) - y0)
        strap = column.bbox_per_layer(layer["metal1"])
        for x0 in (0.0, row["width"] - COLUMN_WIDTH):
            top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(x0, y0)))
            for end in (y0, y1) if y1 is not None else (y0,):
                box("metal1", x0 + strap.left * layout.dbu, end - 0.3, x0 + strap.right * layout.dbu, end + 0.3)

    # cover the row with one pSD, since the PCells' own implants sit closer than their spacing rule
    if row["kind"] == "pmos":
        first, last = row["placed"][0], row["placed"][-1]
        box("psd", first["x"] - 0.18, at(-0.3), last["x"] + last["pcell"]["width"] + 0.18, at(row["w"] + 0.3))

    for segment in row["placed"]:
        x, cell = segment["x"], segment["pcell"]
        if flipped:
            top.insert(db.DCellInstArray(cell["cell"].cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, base + row["w"]))))
        else:
            top.insert(db.DCellInstArray(cell["cell"].cell_index(), db.DTrans(x, base)))

        # draw the gate bar and its contacts, and on the RF rows a second bar beyond the stripe ends
        left = x + cell["gates"][0][0]
        right = x + cell["gates"][-1][1]
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        count = max(1, int((right - left - 0.14 + 0.18) // 0.34))
        start = (left + right) / 2 - (count * 0.16 + (count - 1) * 0.18) / 2
        pad_left, pad_right = snap(start - 0.05), snap(start + count * 0.34 - 0.18 + 0.05)
        second = row.get("second_bar") and not segment.get("dummy")
        bars = [0.0, row["w"]] if second else [0.0]
        for edge in bars:
            outward = -1 if edge == 0.0 else 1
            box("poly", left, at(edge + outward * 0.12), right, at(edge + outward * 0.6))
            for i in range(count):
                cx = snap(start + i * 0.34)
                box("cont", cx, at(edge + outward * 0.3), cx + 0.16, at(edge + outward * 0.46))
        if not second:
            box("metal1", pad_left, at(-0.25), pad_right, at(-0.51))
        else:
            # Metal1 straps at both ends of the segment join the bars' pads, clear of the end
            # stripes and their jumper vias
            strap_left = x + cell["stripes"][0][0] - 0.025 - 0.2
            strap_right = x + cell["stripes"][-1][1] + 0.025 + 0.2
            box("metal1", strap_left - SIDE_STRAP, at(-0.25), strap_right + SIDE_STRAP, at(-0.51))
            box("metal1", strap_left - SIDE_STRAP, at(row["w"] + 0.25), strap_right + SIDE_STRAP, at(row["w"] + 0.51))
            box("metal1", strap_left - SIDE_STRAP, at(-0.51), strap_left, at(row["w"] + 0.51))
            box("metal1", strap_right, at(-0.51), strap_right + SIDE_STRAP, at(row["w"] + 0.51))
        drop(segment["gate"], pad_left, pad_right, at(-0.51), gates_to)

        # drop each source and drain stripe, across the second bar's strap on a Metal2 jumper
        for net, (a, b) in zip(segment["stripes"], cell["stripes"]):
            if not second:
                drop(net, x + a, x + b, at(row["w"]), stripes_to)
                continue
            middle, end = snap(x + (a + b) / 2), row["w"]
            box("metal1", middle - 0.105, at(end - 0.36), middle + 0.105, at(end))
            box("via1", middle - 0.095, at(end - 0.30), middle + 0.095, at(end - 0.11))
            box("metal2", middle - 0.1, at(end - 0.35), middle + 0.1, at(end + 1.0))
            box("via1", middle - 0.095, at(end + 0.76), middle + 0.095, at(end + 0.95))
            box("metal1", middle - 0.105, at(end + 0.71), middle + 0.105, at(end + 1.0))
            drop(net, x + a, x + b, at(end + 0.71), stripes_to)

for band in bands:
    if band["type"] == "channel":
        draw_pads(band)

# Cover the PMOS rows with one NWell
pmos_bands = [b for b in bands if b.get("kind") == "pmos" or (b["type"] == "row" and b["row"]["kind"] == "pmos")]
if pmos_bands:
    nwell_bottom = min(b["y"] if b["type"] == "tap" else b["base"] for b in pmos_bands) - 0.5
    box("nwell", -1.0, nwell_bottom, largest + 1.0, height)


# Join each net's tracks with a Metal3 spine

count_of = {}
for net, places in connections.items():
    count_of[net] = len({place[0] for place in places})
rails = set(RAILS.values())
spine_nets = sorted([n for n in connections if count_of[n] > 1 or n in rails],
                    key=lambda n: (n not in rails, n not in ports, n))
spine_x, x = {}, largest + 2.0
for net in spine_nets:
    width = 2.0 if net in rails else 0.6
    spine_x[net] = (x, x + width)
    x += width + 0.6
total_width = x

ends = {net: [] for net in spine_nets}
for band in bands:
    if band["type"] != "channel":
        continue
    for net in band["tracks"]:
        places = [p for p in connections.get(net, []) if p[0] == id(band)]
        if not places:
            continue
        half = track_width(net) / 2
        x0 = min(p[1] for p in places) - 0.1
        x1 = max(p[2] for p in places) + 0.1
        track_y = band["y_of"][net]
        if net in spine_x:
            s0, s1 = spine_x[net]
            x1 = s1 + 0.1
            cuts("via2", s0, track_y - half, s1, track_y + half, enclosure=0.05)
            ends[net].append(track_y)
        box("metal2", x0, track_y - half, x1, track_y + half)
        band.setdefault("extent", {})[net] = (x0, x1, track_y, half)

for net, width, y0, y1 in rail_taps:
    s0, s1 = spine_x[net]
    box("metal1", width - 0.2, y0 + 0.1, s1, y1 - 0.1)
    box("metal2", s0, y0 + 0.1, s1, y1 - 0.1)
    cuts("via1", s0, y0 + 0.1, s1, y1 - 0.1, enclosure=0.05)
    cuts("via2", s0, y0 + 0.1, s1, y1 - 0.1, enclosure=0.05)
    ends[net] += [y0 + 0.1, y1 - 0.1]

for net, (s0, s1) in spine_x.items():
    box("metal3", s0, min(ends[net]) - 0.5, s1, max(ends[net]) + 0.5)


# Label every port on metal

for net in ports:
    if net in spine_x:
        s0, s1 = spine_x[net]
        y0 = max(ends[net]) + 0.5
        box("metal3.pin", s0, y0 - 1.0, s1, y0)
        top.shapes(layer["metal3.text"]).insert(db.DText(net, db.DTrans(db.DVector(snap((s0 + s1) / 2), snap(y0 - 0.5)))))
        continue
    found = [b["extent"][net] for b in bands if net in b.get("extent", {})]
    if not found:
        fail(f"port {net} has no wire")
    x0, x1, track_y, half = max(found, key=lambda e: e[1] - e[0])
    # keep the pin and its label on the track, which is shorter than 1 um where one drop lands
    pin_end = min(x0 + 1.0, x1)
    box("metal2.pin", x0, track_y - half, pin_end, track_y + half)
    top.shapes(layer["metal2.text"]).insert(db.DText(net, db.DTrans(db.DVector(snap((x0 + pin_end) / 2), snap(track_y)))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False
layout.write(OUTPUT, options)
print(f"lna_core.py: {total_width:.1f} x {height:.1f} um, {len(spine_nets)} spines, wrote {OUTPUT}")
