# Model session and deck of one mismatch sample

import math
import re
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from lna import model, trim
from lna.decks import (add_to_subckt, log, name_cascode_node, read_prints, replace_once,
                       strip_includes, subckt_nodes, subckt_span, write_spiceinit)
from lna.session import Session

ROOT = Path(__file__).resolve().parent.parent
TRIM_VDD = 1.2
TRIM_TEMP = 27
LOAD_RESISTANCE = 5e3
LOAD_CAPACITANCE = 150e-15
OUTPUT = "rfout"
RFD = "xdut.rfd"

# Sweep of each nominal copy about the circuit's terminal voltages, span and points
GRID = {"g": (0.04, 9), "d": (0.1, 5), "s": (0.04, 5)}

# Grid of the copies' capacitances, and the frequency of the .ac that measures them
CHARGE_GRID = {"g": (0.04, 5), "d": (0.1, 3), "s": (0.04, 3)}
CHARGE_FREQUENCY = 10e6

# Terminals whose charge nonlinearity the model carries. The drain and source charges
# (channel partition and junctions) move the trimmed G3 by less than 0.04 A/V^3, so only
# the gate charge is carried, which costs one more set of .ac runs for each signal gate.
CHARGES = ("g",)

SUPPLY_NODES = {"vss": "0", "vdd": "vdd"}

# Longest .ac sweep that the transfer impedances may take, to catch tones off a common step
MAX_SWEEP_POINTS = 1001


@dataclass(frozen=True)
class ModelDevice:
    """A device of the macro, its schematic instances and its nodes in the model's deck.

    A terminal on a supply (an AC ground) has None as its node and its supply net in
    supplies. The bulk sits on the supply net named by bulk.
    """
    name: str
    cell: str
    instance: str
    gate: str
    drain: str
    source: str
    inject: tuple
    sense: str
    supplies: tuple = ()
    bulk: str = "vss"
    polarity: int = 1

    def nodes(self):
        return {"g": self.gate, "d": self.drain, "s": self.source}

    def supply(self, terminal):
        return dict(self.supplies).get(terminal)


# Nodes are seen from the top of the model's deck, with the macro as xdut
CORE = (
    ModelDevice("m1", "lna_core", "XM1", "xdut.rfg", "xdut.xcore.casc", "xdut.rfs",
                ("lna_core", "casc", "rfs"), "i(v.xdut.vsense_m1)"),
    ModelDevice("m2", "lna_core", "XM2", None, "xdut.rfd", "xdut.xcore.casc",
                ("lna_core", "rfd", "casc"), "i(v.xdut.vsense_m1)", supplies=(("g", "vdd"),)),
)

# Output stage in lna_out: model name, instance stem, polarity, gate, drain, source and bulk
# net, and the stem of the replica that sets its current. The PMOS carries the NMOS's current,
# since its gate follows the output at DC, so it has no replica of its own.
OUTPUT_STAGE = (
    ("mn", "Xmn", 1, "gate_n", "out", "vss", "Xmrn"),
    ("mp", "Xmp", -1, "gate_p", "out", "vdd", None),
)


def output_device(name, stem, polarity, gate, drain, supply, replica):
    return ModelDevice(name, "lna_out", stem, f"xdut.xout.{gate}", f"xdut.xout.{drain}", None,
                       ("lna_out", drain, supply), f"i(v.xdut.xout.vsense_{name})",
                       supplies=(("s", supply),), bulk=supply, polarity=polarity)


DEVICES = CORE + tuple(output_device(*row) for row in OUTPUT_STAGE)
OUTPUT_NAMES = tuple(row[0] for row in OUTPUT_STAGE)
REPLICAS = tuple(row[6] for row in OUTPUT_STAGE if row[6])
MAIN_TITLE = "LNA model sample"
COPIES_TITLE = "LNA model device copies"

BODY = """
* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k

* Enable through 1 kOhm
Ven en_s 0 {vdd}
Ren en_s en 1k

* Tone source behind 50 Ohm
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
"""


def instance_pattern(device):
    """The device's instance, or its numbered parallel instances (Xmo0, Xmo1, ...)."""
    return rf"{re.escape(device.instance)}\d*"


def schematic_instances(device):
    """Model and parameters of each instance of a device in its block's schematic."""
    text = (ROOT / "ip" / f"{device.cell}.spice").read_text()
    found = []
    for line in text.splitlines():
        words = re.split(r"[;$]", line)[0].split()
        if words and re.fullmatch(instance_pattern(device), words[0], flags=re.I):
            found.append((words[5], [word for word in words[6:] if "=" in word]))
    if not found:
        raise RuntimeError(f"ip/{device.cell}.spice has no instance {device.instance}")
    return found


def copy_lines(device):
    """A nominal copy of the device on its own sources, bulk on ground or on its own supply."""
    prefix = f"c_{device.name}"
    bulk = "0" if SUPPLY_NODES[device.bulk] == "0" else f"{prefix}_b"
    lines = [f"* Nominal copy of {device.instance} in {device.cell}"]
    for index, (model_name, parameters) in enumerate(schematic_instances(device)):
        parameters = [word for word in parameters if not word.lower().startswith("mm_ok")]
        lines.append(f"X{prefix}_{index} {prefix}_d {prefix}_g {prefix}_s {bulk} {model_name} "
                     f"{' '.join(parameters)} mm_ok=0")
    lines += [
        f"V{prefix}_g {prefix}_g 0 0.5 ac 0",
        f"V{prefix}_d {prefix}_d 0 0.5 ac 0",
        f"V{prefix}_s {prefix}_s 0 0 ac 0",
    ]
    if bulk != "0":
        lines.append(f"V{prefix}_b {bulk} 0 1.2")
    return lines


def sense_output_stage(cells):
    """Move the source of every output device's instances onto a 0 V sense on its supply."""
    match = subckt_span(cells, "lna_out")
    body = match.group(0)
    for device in DEVICES:
        if device.cell != "lna_out":
            continue
        supply = device.supply("s")
        body, count = re.subn(rf"^({instance_pattern(device)}\s+\S+\s+\S+\s+){supply}(\s)",
                              rf"\g<1>{device.name}_source\2", body, flags=re.M | re.I)
        if count != len(schematic_instances(device)):
            raise RuntimeError(f"lna_out has {count} instances of {device.instance} with their "
                               f"source on {supply}")
        body = add_to_subckt(body, "lna_out", [f"Vsense_{device.name} {device.name}_source {supply} 0"])
    return cells[:match.start()] + body + cells[match.end():]


def parse_length(text):
    """A SPICE length such as 12u or 1.2e-05, in metres."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(u|n|m|p)?", text, flags=re.I)
    if not match:
        raise RuntimeError(f"{text!r} is not a length")
    scale = {None: 1, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}[match.group(2) and match.group(2).lower()]
    return float(match.group(1)) * scale


def narrower(text, cell, selects, what, factor=0.95):
    """The netlist with the selected MOS instances of a cell narrowed by factor."""
    match = subckt_span(text, cell)
    lines = match.group(0).split("\n")
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or line[0] not in "xX" or not words[5].lower().startswith("sg13_lv_"):
            continue
        if not selects(words):
            continue
        width = re.search(r"(?<=\s)w=(\S+)", line, flags=re.I)
        if not width:
            raise RuntimeError(f"{words[0]} in {cell} has no width")
        value = parse_length(width.group(1)) * factor
        lines[index] = line[:width.start()] + f"w={value:.6g}" + line[width.end():]
        count += 1
    if not count:
        raise RuntimeError(f"{cell} has no {what}")
    body = "\n".join(lines)
    return text[:match.start()] + body + text[match.end():]


def input_replica(words):
    """The input replica: drain on vbc, gate on vb."""
    return words[1] == "vbc" and words[2] == "vb"


def output_replicas(words):
    return any(re.fullmatch(rf"{re.escape(stem)}\d*", words[0], flags=re.I) for stem in REPLICAS)


# Netlist variants for the null's sensitivity to each stage's current, by title
VARIANTS = {
    "m1": ("LNA model sample, input replica 5% narrower",
           lambda text: narrower(text, "lna_core", input_replica, "input replica (drain vbc, gate vb)")),
    "out": ("LNA model sample, output replicas 5% narrower",
            lambda text: narrower(text, "lna_out", output_replicas, f"output replica {', '.join(REPLICAS)}")),
}


def terminal_nodes(device):
    """The device's nodes inside its own cell whose charge the model carries."""
    local = {"g": None, "d": device.inject[1], "s": device.inject[2]}
    if device.gate is not None:
        local["g"] = device.gate.split(".")[-1]
    return {terminal: local[terminal] for terminal in CHARGES if device.nodes()[terminal] is not None}


def first_instance(cells, device):
    """The name and model of the device's first instance in its cell of the simulated netlist."""
    body = subckt_span(cells, device.cell).group(0)
    gate = device.supply("g") or device.gate.split(".")[-1]
    drain, source = device.inject[1], device.inject[2]
    for line in body.splitlines()[1:]:
        words = line.split()
        if len(words) < 6 or line[0] not in "xX" or not words[5].lower().startswith("sg13_lv_"):
            continue
        if device.cell == "lna_out":
            if re.fullmatch(instance_pattern(device), words[0], flags=re.I):
                return words[0], words[5]
        elif words[2] == gate and {words[1], words[3]} == {drain, source}:
            return words[0], words[5]
    raise RuntimeError(f"{device.cell} has no instance of {device.name}")


def internal_nodes(cells):
    """The internal gate and bulk nodes of each device's first instance, by device.

    The kit's rfmode=1 device adds them behind its gate resistance and substrate network,
    and they carry the voltages that its channel sees. Every terminal of a copy is then
    swept, grounded ones too, since the bulk node moves under each of them.
    """
    found = {}
    for device in DEVICES:
        instance, model_name = first_instance(cells, device)
        block = "xcore" if device.cell == "lna_core" else "xout"
        stem = f"n.xdut.{block}.{instance.lower()}.n{model_name.lower()}"
        found[device.name] = {"g": f"{stem}#gp", "b": f"{stem}#bp"}
    return found


def deck_text(header, netlist_text, code, title=MAIN_TITLE):
    """The whole macro with test sources across each device, and the nominal copies."""
    cells = name_cascode_node(netlist_text)
    for device in DEVICES:
        cell, drain, source = device.inject
        missing = {drain, source} - subckt_nodes(cells, cell)
        if missing:
            raise RuntimeError(f"subcircuit {cell} has no node {', '.join(sorted(missing))}")
        lines = [f"Iinj_{device.name} {drain} {source} dc 0 ac 0"]
        for terminal, node in terminal_nodes(device).items():
            lines.append(f"Iinj_{device.name}_{terminal} {node} 0 dc 0 ac 0")
        cells = add_to_subckt(cells, cell, lines)

    # Sense each output device's current in the source lead of all its instances
    cells = sense_output_stage(cells)

    # Sense M1's current in the source lead
    top = strip_includes((ROOT / "ip" / "lna.spice").read_text())
    top = replace_once(r"^(Xlws\s+)rfs(\s)", r"\1rfs_sense\2", top, "source wire Xlws on rfs")
    top = add_to_subckt(top, "lna", ["Vsense_m1 rfs rfs_sense 0"])

    fixture = strip_includes((ROOT / "benches" / "fixture.spice").read_text())
    fixture = replace_once(r"^\.param code=\S+", f".param code={code}", fixture, ".param code line")
    return "\n".join([title, header, cells, top, fixture, BODY, ".end", ""])


def copies_text(header):
    """Nominal copies of the devices alone, so that their sweeps solve a small circuit."""
    copies = [line for device in DEVICES for line in copy_lines(device)]
    return "\n".join([COPIES_TITLE, header] + copies + [".end", ""])


def copy_currents(output, prefix, count, name):
    """Imaginary parts of a copy's g, d and s source currents, in the order that ngspice printed them."""
    found = re.findall(rf"^i\(v{re.escape(prefix)}_([gds])\)\s*=\s*\S+,\s*(\S+)", output, flags=re.M | re.I)
    terminals = "".join(terminal.lower() for terminal, _ in found)
    if len(found) != len(model.TERMINALS) * count or terminals != "".join(model.TERMINALS) * count:
        raise RuntimeError(f"{name}: ngspice printed {len(found)} of {len(model.TERMINALS) * count} "
                           "copy currents in the order g, d, s")
    values = np.array([float(value) for _, value in found])
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{name}: a copy current is not finite")
    return values


def product_frequencies():
    """The positive frequency of every mixing product whose transfer impedance the model reads."""
    found = {}
    for key in model.FIRST + model.SECOND + model.THIRD:
        positive = key if model.frequency(key) > 0 else (-key[0], -key[1])
        found[positive] = abs(model.frequency(key))
    return found


def product_sweep(frequencies):
    """A linear .ac sweep with a point on each frequency, and the index of each frequency's point."""
    hertz = {key: round(value) for key, value in frequencies.items()}
    low, high = min(hertz.values()), max(hertz.values())
    step = math.gcd(*(value - low for value in hertz.values()))
    if step == 0:
        return f"ac lin 1 {low} {low}", {key: 0 for key in hertz}
    points = (high - low) // step + 1
    if points > MAX_SWEEP_POINTS:
        raise RuntimeError(f"the products from {low} to {high} Hz share a step of {step} Hz, "
                           f"{points} .ac points")
    return f"ac lin {points} {low} {high}", {key: (value - low) // step for key, value in hertz.items()}


@dataclass
class Evaluation:
    """Device expansions and transfer impedances of the macro at one code and condition."""
    devices: list
    network: model.Network

    def names(self):
        return [device.name for device in self.devices]

    def intermod(self, output=OUTPUT, linear=()):
        """The model's two-tone output, with the named devices held linear."""
        unknown = set(linear) - set(self.names())
        if unknown:
            raise model.ModelError(f"no device {', '.join(sorted(unknown))} to hold linear")
        kept = [device for device in self.devices if device.name not in linear]
        return model.intermod(kept, self.network, output)

    def alone(self, name, output=OUTPUT):
        return self.intermod(output, linear=[other for other in self.names() if other != name])


class Sample:
    """The model of one mismatch sample, in one ngspice session."""

    def __init__(self, folder, header, netlist_text, variants=()):
        self.folder = Path(folder)
        write_spiceinit(self.folder)
        deck = self.folder / "model.sp"
        deck.write_text(deck_text(header, netlist_text, 16))
        (self.folder / "copies.sp").write_text(copies_text(header))
        self.internal = internal_nodes(name_cascode_node(netlist_text))
        self.titles = {None: MAIN_TITLE}
        for variant in variants:
            title, change = VARIANTS[variant]
            (self.folder / f"model_{variant}.sp").write_text(deck_text(header, change(netlist_text), 16, title))
            self.titles[variant] = title
        self.session = Session(deck, self.folder)
        for variant in variants:
            self.session.run([f"source model_{variant}.sp"])
        self.session.run(["source copies.sp"])
        self.circuit = COPIES_TITLE
        self.main = MAIN_TITLE

    def use(self, title):
        """Make one of the loaded circuits the current one."""
        if self.circuit == title:
            return
        listing = self.session.run(["setcirc"])
        numbers = re.findall(rf"^\s*(?:Current)?\s*(\d+)\s+{re.escape(title)}\s*$", listing, flags=re.M | re.I)
        if len(numbers) != 1:
            raise RuntimeError(f"ngspice lists no single circuit {title!r}")
        chosen = self.session.run([f"setcirc {numbers[0]}"])
        if title.lower() not in chosen.lower():
            raise RuntimeError(f"setcirc did not choose {title!r}")
        self.circuit = title

    def close(self):
        status = self.session.close()
        if status != 0:
            raise RuntimeError(f"the model's ngspice session ended with status {status}")

    def set_conditions(self, code, vdd, temp, variant=None):
        self.main = self.titles[variant]
        self.use(COPIES_TITLE)
        self.session.run([f"option temp={temp}"])
        self.use(self.main)
        self.session.run([f"alterparam code={code}", f"alterparam vdd={vdd}", "reset",
                          f"option temp={temp}", "option klu"])

    def model_nodes(self, device):
        """The device's nodes in the transfer data, its gate and bulk taken where the channel sees them."""
        return dict(device.nodes(), **self.internal.get(device.name, {}))

    def operating_point(self):
        nodes = {node for device in DEVICES for node in self.model_nodes(device).values() if node}
        nodes |= {node for device in DEVICES for node in device.nodes().values() if node}
        vectors = [f"v({node})" for node in sorted(nodes)] + ["v(vdd)"]
        vectors += sorted({device.sense for device in DEVICES})
        self.use(self.main)
        output = self.session.run(["op", "print " + " ".join(vectors), "destroy all"])
        op = read_prints(output, vectors)

        # An internal node that the device model collapses would alias another node
        for device in DEVICES:
            for terminal, node in self.internal.get(device.name, {}).items():
                outer = device.nodes().get(terminal) if terminal == "g" else None
                expected = op[f"v({outer})"] if outer else self.supply_voltage(op, device.supply(terminal) or device.bulk)
                if abs(op[f"v({node})"] - expected) > 1e-3:
                    raise RuntimeError(f"{node} sits at {op[f'v({node})']:.4f} V, not at its terminal's {expected:.4f} V")
        return op

    @staticmethod
    def supply_voltage(op, net):
        return 0.0 if SUPPLY_NODES[net] == "0" else op[f"v({SUPPLY_NODES[net]})"]

    def sweep(self, device, point, bulk, name):
        """Current of the nominal copy on a grid about (vg, vd, vs)."""
        prefix = f"c_{device.name}"
        vg, vd, vs = point
        source_values = vs + GRID["s"][0] * np.linspace(-1, 1, GRID["s"][1])
        span_g, count_g = GRID["g"]
        span_d, count_d = GRID["d"]
        step_g = 2 * span_g / (count_g - 1)
        step_d = 2 * span_d / (count_d - 1)
        self.use(COPIES_TITLE)
        if SUPPLY_NODES[device.bulk] != "0":
            self.session.run([f"alter v{prefix}_b = {bulk:.6f}"])
        rows = []
        for index, value in enumerate(source_values):
            self.session.run([f"alter v{prefix}_s = {value:.6f}"])
            data = self.session.table(
                f"dc v{prefix}_g {vg - span_g:.6f} {vg + span_g + step_g / 2:.6f} {step_g:.6f} "
                f"v{prefix}_d {vd - span_d:.6f} {vd + span_d + step_d / 2:.6f} {step_d:.6f}",
                [f"v({prefix}_g)", f"v({prefix}_d)", f"v({prefix}_s)", f"i(v{prefix}_d)"],
                f"{name}_{index}")
            rows.append(np.column_stack([data[f"v({prefix}_g)"], data[f"v({prefix}_d)"],
                                         data[f"v({prefix}_s)"], -data[f"i(v{prefix}_d)"]]))
        rows = np.vstack(rows)
        return rows[:, :3], rows[:, 3]

    def capacitances(self, centres, name):
        """Capacitances of nominal copies on a grid about each one's (vg, vd, vs), from low-frequency .ac.

        centres maps each device to its (vg, vd, vs) and bulk voltage. The copies sit on sources of
        their own, so every copy steps through its own grid in the same .ac runs.
        """
        swept = range(len(model.TERMINALS))
        grids, sources = {}, {}
        setup = []
        for device, (point, bulk) in centres.items():
            prefix = f"c_{device.name}"
            axes = [point[index] + CHARGE_GRID[terminal][0] * np.linspace(-1, 1, CHARGE_GRID[terminal][1])
                    for index, terminal in enumerate(model.TERMINALS)]
            grids[device] = np.array(list(product(*axes)))
            sources[device] = [f"v{prefix}_{terminal}" for terminal in model.TERMINALS]
            if SUPPLY_NODES[device.bulk] != "0":
                setup.append(f"alter v{prefix}_b = {bulk:.6f}")
        count = len(next(iter(grids.values())))
        vectors = " ".join(f"i({source})" for names in sources.values() for source in names)

        # Step every copy to its grid point, then drive each terminal in turn
        commands = list(setup)
        for row in range(count):
            for device, names in sources.items():
                commands += [f"alter {source} = {value:.6f}" for source, value in zip(names, grids[device][row])]
            for index in swept:
                for names in sources.values():
                    commands += [f"alter @{source}[acmag] = {int(number == index)}" for number, source in enumerate(names)]
                commands += [f"ac lin 1 {CHARGE_FREQUENCY:g} {CHARGE_FREQUENCY:g}", f"print {vectors}", "destroy all"]
        commands += [f"alter @{source}[acmag] = 0" for names in sources.values() for source in names]
        self.use(COPIES_TITLE)
        output = self.session.run(commands)

        omega = 2 * math.pi * CHARGE_FREQUENCY
        found = {}
        for device in centres:
            imaginary = copy_currents(output, f"c_{device.name}", count * len(swept), f"{name}_{device.name}")
            imaginary = imaginary.reshape(count, len(swept), len(model.TERMINALS))
            capacitances = {}
            for column, index in enumerate(swept):
                for charge in swept:
                    # The source's current flows into its positive node, out of the copy's terminal
                    capacitances[(charge, index)] = -imaginary[:, column, charge] / omega
            found[device] = (grids[device], capacitances)
        return found

    def devices(self, op, label):
        """Taylor coefficients of each device at the circuit's operating point."""

        def voltage(device, terminal):
            node = self.model_nodes(device)[terminal]
            return op[f"v({node})"] if node is not None else self.supply_voltage(op, device.supply(terminal))

        # Fit each copy's current about its operating point
        fits = {}
        for device in DEVICES:
            point = tuple(voltage(device, terminal) for terminal in model.TERMINALS)
            bulk = self.supply_voltage(op, device.bulk)
            points, currents = self.sweep(device, point, bulk, f"{label}_{device.name}")
            coefficients, offset = model.taylor_at_current(points, currents, point, op[device.sense],
                                                           polarity=device.polarity)
            fits[device] = (point, bulk, coefficients, offset)

        # Measure the capacitances of the copies whose charge is carried, all in the same runs
        centres = {device: ((point[0] + offset, point[1], point[2]), bulk)
                   for device, (point, bulk, _, offset) in fits.items() if terminal_nodes(device)}
        grids = self.capacitances(centres, label) if centres else {}

        devices = []
        for device, (point, bulk, coefficients, offset) in fits.items():
            charges = {}
            if device in grids:
                grid, capacitances = grids[device]
                charges = model.fit_charges(grid, capacitances, centres[device][0])
                charges = {terminal: value for terminal, value in charges.items()
                           if terminal in terminal_nodes(device)}
            devices.append(model.Device(device.name, self.model_nodes(device), coefficients, charges))
            log(f"{label} {device.name}: {op[device.sense] * 1e3:.3f} mA, vds {point[1] - point[2]:.3f} V, "
                f"copy gate {offset * 1e3:+.2f} mV from the circuit's, "
                f"gm {coefficients[(1, 0, 0)] * 1e3:.2f} mS")
        return devices

    def network(self, label):
        """Transfer impedances from the tone source and each device's test current."""
        nodes = sorted({node for device in DEVICES for node in self.model_nodes(device).values() if node}
                       | {OUTPUT, RFD})
        vectors = [f"v({node})" for node in nodes]
        frequencies = product_frequencies()
        analysis, indices = product_sweep(frequencies)
        sources = {"input": "@vsrc[acmag]"}
        for device in DEVICES:
            block = f"xdut.x{'core' if device.inject[0] == 'lna_core' else 'out'}"
            sources[device.name] = f"@i.{block}.iinj_{device.name}[acmag]"
            for terminal in terminal_nodes(device):
                sources[f"{device.name}.{terminal}"] = f"@i.{block}.iinj_{device.name}_{terminal}[acmag]"
        self.use(self.main)

        # One .ac for each source, since each one repeats the operating point
        z = {}
        for source, parameter in sources.items():
            self.session.run([f"alter {other} = {1 if other == parameter else 0}"
                              for other in sources.values()])
            data = self.session.table(analysis, vectors, f"{label}_{source}")
            for key, index in indices.items():
                if index >= len(data["scale"]) or abs(data["scale"][index] - frequencies[key]) > 1.0:
                    raise RuntimeError(f"no .ac point at {frequencies[key]:.6g} Hz")
                for node, vector in zip(nodes, vectors):
                    z.setdefault((node, source), {})[key] = complex(data[vector][index])
        self.session.run([f"alter {parameter} = {1 if source == 'input' else 0}"
                          for source, parameter in sources.items()])
        return model.Network(z)

    def evaluate(self, code, vdd, temp, variant=None):
        label = f"code{code}_{vdd:g}V_{temp:g}C" + (f"_{variant}" if variant else "")
        start = time.monotonic()
        self.set_conditions(code, vdd, temp, variant)
        op = self.operating_point()
        op_done = time.monotonic()
        devices = self.devices(op, label)
        fits_done = time.monotonic()
        network = self.network(label)
        log(f"{label}: operating point {op_done - start:.1f} s, device fits {fits_done - op_done:.1f} s, "
            f"transfer impedances {time.monotonic() - fits_done:.1f} s")
        return Evaluation(devices, network)


def trim_code(sample, codes, variant=None):
    """The code from the model's IM3 at the fit codes, at 1.2 V and 27 C."""
    results = {code: sample.evaluate(code, TRIM_VDD, TRIM_TEMP, variant) for code in codes}
    currents = [results[code].intermod().load_currents(LOAD_RESISTANCE, LOAD_CAPACITANCE) for code in codes]
    im3 = [current["low"] for current in currents]
    fund = [current["f1"] for current in currents]
    x = model.AMPLITUDE / 2
    return trim.trim_sweep(list(codes), im3, fund, x, x), results
