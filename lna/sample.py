# Model session and deck of one mismatch sample

import re
from dataclasses import dataclass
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

# Sweep of each nominal copy about the circuit's terminal voltages, span and points
GRID = {"g": (0.04, 9), "d": (0.1, 5), "s": (0.04, 5)}


@dataclass(frozen=True)
class ModelDevice:
    """A device of the macro, its schematic instance and its nodes in the model's deck."""
    name: str
    cell: str
    instance: str
    gate: str
    drain: str
    source: str
    inject: tuple
    sense: str

    def nodes(self):
        return {"g": self.gate, "d": self.drain, "s": self.source}


# Nodes are seen from the top of the model's deck, with the macro as xdut. None is an AC ground.
DEVICES = (
    ModelDevice("m1", "lna_core", "XM1", "xdut.rfg", "xdut.xcore.casc", "xdut.rfs",
                ("lna_core", "casc", "rfs"), "i(v.xdut.vsense_m1)"),
    ModelDevice("m2", "lna_core", "XM2", None, "xdut.rfd", "xdut.xcore.casc",
                ("lna_core", "rfd", "casc"), "i(v.xdut.vsense_m1)"),
    ModelDevice("mo", "lna_out", "Xmo", "xdut.xout.gate", "xdut.xout.drain", None,
                ("lna_out", "drain", "vss"), "i(v.xdut.xout.vsense_mo)"),
)
GATE_SUPPLY = {"m2": "vdd"}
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
    """A nominal copy of the device on its own sources, bulk on ground."""
    prefix = f"c_{device.name}"
    lines = [f"* Nominal copy of {device.instance} in {device.cell}"]
    for index, (model_name, parameters) in enumerate(schematic_instances(device)):
        parameters = [word for word in parameters if not word.lower().startswith("mm_ok")]
        lines.append(f"X{prefix}_{index} {prefix}_d {prefix}_g {prefix}_s 0 {model_name} "
                     f"{' '.join(parameters)} mm_ok=0")
    return lines + [
        f"V{prefix}_g {prefix}_g 0 0.5",
        f"V{prefix}_d {prefix}_d 0 0.5",
        f"V{prefix}_s {prefix}_s 0 0",
    ]


def deck_text(header, netlist_text, code):
    """The whole macro with test sources across each device, and the nominal copies."""
    cells = name_cascode_node(netlist_text)
    for device in DEVICES:
        cell, drain, source = device.inject
        missing = {drain, source} - subckt_nodes(cells, cell)
        if missing:
            raise RuntimeError(f"subcircuit {cell} has no node {', '.join(sorted(missing))}")
        cells = add_to_subckt(cells, cell, [f"Iinj_{device.name} {drain} {source} dc 0 ac 0"])

    # Sense the output device's current in the source lead of all its instances
    out_match = subckt_span(cells, "lna_out")
    output_device = next(device for device in DEVICES if device.name == "mo")
    out_body, count = re.subn(rf"^({instance_pattern(output_device)}\s+\S+\s+\S+\s+)vss(\s)",
                              r"\1mo_source\2", out_match.group(0), flags=re.M | re.I)
    if count != len(schematic_instances(output_device)):
        raise RuntimeError(f"lna_out has {count} output device instances with their source on vss")
    out_body = add_to_subckt(out_body, "lna_out", ["Vsense_mo mo_source vss 0"])
    cells = cells[:out_match.start()] + out_body + cells[out_match.end():]

    # Sense M1's current in the source lead
    top = strip_includes((ROOT / "ip" / "lna.spice").read_text())
    top = replace_once(r"^(Xlws\s+)rfs(\s)", r"\1rfs_sense\2", top, "source wire Xlws on rfs")
    top = add_to_subckt(top, "lna", ["Vsense_m1 rfs rfs_sense 0"])

    fixture = strip_includes((ROOT / "benches" / "fixture.spice").read_text())
    fixture = replace_once(r"^\.param code=\S+", f".param code={code}", fixture, ".param code line")
    return "\n".join([MAIN_TITLE, header, cells, top, fixture, BODY, ".end", ""])


def copies_text(header):
    """Nominal copies of the devices alone, so that their sweeps solve a small circuit."""
    copies = [line for device in DEVICES for line in copy_lines(device)]
    return "\n".join([COPIES_TITLE, header] + copies + [".end", ""])


class Sample:
    """The model of one mismatch sample, in one ngspice session."""

    def __init__(self, folder, header, netlist_text):
        self.folder = Path(folder)
        write_spiceinit(self.folder)
        deck = self.folder / "model.sp"
        deck.write_text(deck_text(header, netlist_text, 16))
        (self.folder / "copies.sp").write_text(copies_text(header))
        self.session = Session(deck, self.folder)
        self.session.run(["source copies.sp"])
        self.circuit = COPIES_TITLE

    def use(self, title):
        """Make one of the two loaded circuits the current one."""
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

    def set_conditions(self, code, vdd, temp):
        self.use(COPIES_TITLE)
        self.session.run([f"option temp={temp}"])
        self.use(MAIN_TITLE)
        self.session.run([f"alterparam code={code}", f"alterparam vdd={vdd}", "reset",
                          f"option temp={temp}", "option klu"])

    def operating_point(self):
        nodes = {node for device in DEVICES for node in device.nodes().values() if node}
        vectors = [f"v({node})" for node in sorted(nodes)] + ["v(vdd)"]
        vectors += sorted({device.sense for device in DEVICES})
        self.use(MAIN_TITLE)
        output = self.session.run(["op", "print " + " ".join(vectors), "destroy all"])
        return read_prints(output, vectors)

    def sweep(self, device, point, name):
        """Current of the nominal copy on a grid about (vg, vd, vs)."""
        prefix = f"c_{device.name}"
        vg, vd, vs = point
        source_values = [vs] if device.source is None else \
            vs + GRID["s"][0] * np.linspace(-1, 1, GRID["s"][1])
        span_g, count_g = GRID["g"]
        span_d, count_d = GRID["d"]
        step_g = 2 * span_g / (count_g - 1)
        step_d = 2 * span_d / (count_d - 1)
        self.use(COPIES_TITLE)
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

    def devices(self, op, label):
        """Taylor coefficients of each device at the circuit's operating point."""
        devices = []
        for device in DEVICES:
            nodes = device.nodes()
            gate = op[f"v({GATE_SUPPLY[device.name]})"] if device.gate is None else \
                op[f"v({device.gate})"]
            drain = op[f"v({nodes['d']})"]
            source = 0.0 if device.source is None else op[f"v({nodes['s']})"]
            current = op[device.sense]
            points, currents = self.sweep(device, (gate, drain, source), f"{label}_{device.name}")
            coefficients, offset = model.taylor_at_current(points, currents, (gate, drain, source), current)
            devices.append(model.Device(device.name, nodes, coefficients))
            log(f"{label} {device.name}: {current * 1e3:.3f} mA, vds {drain - source:.3f} V, "
                f"copy gate {offset * 1e3:+.2f} mV from the circuit's, "
                f"gm {coefficients[(1, 0, 0)] * 1e3:.2f} mS")
        return devices

    def network(self, label):
        """Transfer impedances from the tone source and each device's test current."""
        nodes = sorted({node for device in DEVICES for node in device.nodes().values() if node} | {OUTPUT})
        vectors = [f"v({node})" for node in nodes]
        analyses = {
            "band": ("ac lin 7 2.39g 2.51g", {(2, -1): 2.39e9, (1, 0): 2.43e9, (0, 1): 2.47e9, (-1, 2): 2.51e9}),
            "second": ("ac lin 5 4.86g 4.94g", {(2, 0): 4.86e9, (0, 2): 4.94e9}),
            "beat": ("ac lin 1 40meg 40meg", {(-1, 1): 40e6}),
        }
        sources = {"input": "@vsrc[acmag]"}
        sources.update({device.name: f"@i.xdut.x{'core' if device.inject[0] == 'lna_core' else 'out'}"
                        f".iinj_{device.name}[acmag]" for device in DEVICES})
        self.use(MAIN_TITLE)
        z = {}
        for source, parameter in sources.items():
            self.session.run([f"alter {other} = {1 if other == parameter else 0}"
                              for other in sources.values()])
            for part, (analysis, keys) in analyses.items():
                data = self.session.table(analysis, vectors, f"{label}_{source}_{part}")
                for key, value in keys.items():
                    index = int(np.argmin(np.abs(data["scale"] - value)))
                    if abs(data["scale"][index] - value) > 1.0:
                        raise RuntimeError(f"no .ac point at {value:.6g} Hz")
                    for node, vector in zip(nodes, vectors):
                        z.setdefault((node, source), {})[key] = complex(data[vector][index])
        self.session.run([f"alter {parameter} = {1 if source == 'input' else 0}"
                          for source, parameter in sources.items()])
        return model.Network(z)

    def intermod(self, code, vdd, temp):
        label = f"code{code}_{vdd:g}V_{temp:g}C"
        self.set_conditions(code, vdd, temp)
        op = self.operating_point()
        devices = self.devices(op, label)
        network = self.network(label)
        result = model.intermod(devices, network, OUTPUT)
        stages = model.stage_intermod(devices, network, OUTPUT)
        return result, stages


def trim_code(sample, codes):
    """The code from the model's IM3 at the fit codes, at 1.2 V and 27 C."""
    results = {code: sample.intermod(code, TRIM_VDD, TRIM_TEMP) for code in codes}
    currents = [results[code][0].load_currents(LOAD_RESISTANCE, LOAD_CAPACITANCE) for code in codes]
    im3 = [current["low"] for current in currents]
    fund = [current["f1"] for current in currents]
    x = model.AMPLITUDE / 2
    return trim.trim_sweep(list(codes), im3, fund, x, x), results
