# Volterra model of the LNA cascade

import math
from dataclasses import dataclass, field
from itertools import product

import numpy as np

from lna import trim, twotone

F1 = twotone.F1
F2 = twotone.F2
PIN_DBM = twotone.PIN_DBM

# Source EMF of each tone for PIN_DBM available from 50 Ohm
SOURCE_RESISTANCE = 50.0
AMPLITUDE = 2 * math.sqrt(2 * SOURCE_RESISTANCE * 10 ** (PIN_DBM / 10) * 1e-3)

# Mixing products kept, as (m, n) for m f1 + n f2
FIRST = ((1, 0), (-1, 0), (0, 1), (0, -1))
SECOND = ((2, 0), (0, 2), (1, -1), (-1, 1))
THIRD = ((2, -1), (-1, 2))
TERMINALS = ("g", "d", "s")


class ModelError(ValueError):
    pass


def frequency(key):
    return key[0] * F1 + key[1] * F2


@dataclass
class Device:
    """Nonlinear channel current and terminal charges of one device, about its operating point.

    current[(a, b, c)] multiplies vg^a vd^b vs^c of the small-signal terminal voltages, and
    charge[terminal][(a, b, c)] the same monomials of the charge that flows into that
    terminal ("g", "d" or "s"). nodes names the node of each terminal in the transfer data,
    or None for an AC ground. An optional "b" names the node of the bulk under the channel,
    and the expansions then act on each terminal's voltage less the bulk's, since a device
    whose terminals all move together carries the same current.
    """
    name: str
    nodes: dict
    current: dict
    charge: dict = field(default_factory=dict)


# Taylor fits

def monomials(order, variables):
    """Exponent tuples of every monomial up to a total order, constant first."""
    terms = [powers for powers in product(range(order + 1), repeat=variables)
             if sum(powers) <= order]
    return sorted(terms, key=lambda powers: (sum(powers), [-p for p in powers]))


def fit_polynomial(points, values, order):
    """Least-squares polynomial in the columns of points, as {exponents: coefficient}."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 2 or values.ndim != 1 or len(points) != len(values):
        raise ModelError(f"sweep shapes {points.shape} and {values.shape} do not match")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values))):
        raise ModelError("the sweep holds non-finite values")
    variables = points.shape[1]
    terms = monomials(order, variables)

    # Keep the powers that the distinct values along each direction can determine
    distinct = [len(np.unique(np.round(points[:, index], 9))) for index in range(variables)]
    terms = [powers for powers in terms
             if all(powers[index] < distinct[index] for index in range(variables))]
    if len(values) < 2 * len(terms):
        raise ModelError(f"{len(values)} sweep points, too few for {len(terms)} polynomial terms")
    matrix = np.column_stack([np.prod(points ** np.array(powers), axis=1) for powers in terms])
    scale = np.max(np.abs(matrix), axis=0)
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, values, rcond=None)
    if rank < len(terms):
        raise ModelError("the sweep does not determine every polynomial term")
    return {powers: value / size for powers, value, size in zip(terms, solution, scale)}


def shift_polynomial(coefficients, offset):
    """Coefficients of the same polynomial about a new origin at offset."""
    shifted = {}
    for powers, value in coefficients.items():
        expansions = [[(k, math.comb(p, k) * o ** (p - k)) for k in range(p + 1)]
                      for p, o in zip(powers, offset)]
        for choice in product(*expansions):
            new = tuple(k for k, _ in choice)
            shifted[new] = shifted.get(new, 0.0) + value * np.prod([w for _, w in choice])
    return shifted


def evaluate(coefficients, point):
    return sum(value * np.prod(np.asarray(point, dtype=float) ** np.array(powers))
               for powers, value in coefficients.items())


def taylor_at_current(points, currents, centre, target, order=3, fit_order=5, polarity=1):
    """Cubic Taylor coefficients of a swept current, about the point where it equals target.

    points are the swept (vg, vd, vs), currents flow from drain to source, centre holds the
    operating vd and vs with the gate near target, and the gate voltage is moved along the
    fit until the current equals target, so a threshold shift of the device in the circuit
    leaves the derivatives unchanged. polarity is 1 for an NMOS, whose current is positive,
    and -1 for a PMOS, whose current is negative. Either current rises with the gate voltage.
    Returns {(a, b, c): coefficient} for 1 <= a+b+c <= order, and the gate offset found.
    """
    points = np.asarray(points, dtype=float)
    centre = np.asarray(centre, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or centre.shape != (3,):
        raise ModelError("the sweep needs (vg, vd, vs) points and a three-voltage centre")
    if polarity not in (1, -1):
        raise ModelError(f"polarity {polarity!r} is neither 1 nor -1")
    if not math.isfinite(target) or target * polarity <= 0:
        raise ModelError(f"operating current {target!r} does not have the sign of polarity {polarity}")
    for index in range(3):
        low, high = points[:, index].min(), points[:, index].max()
        if not low - 1e-9 <= centre[index] <= high + 1e-9:
            raise ModelError(f"the sweep from {low:.4g} to {high:.4g} V misses the operating point "
                             f"{centre[index]:.4g} V")
    for index in range(3):
        distinct = len(np.unique(np.round(points[:, index], 9)))
        if 1 < distinct <= order:
            raise ModelError(f"{distinct} distinct values along terminal {TERMINALS[index]}, "
                             f"too few for order {order}")
    if len(np.unique(np.round(points[:, 0], 9))) == 1:
        raise ModelError("the sweep does not move the gate")
    fit = fit_polynomial(points - centre, currents, fit_order)

    # Solve for the gate offset that gives the operating current
    offset = 0.0
    for _ in range(30):
        shifted = shift_polynomial(fit, (offset, 0.0, 0.0))
        error = shifted.get((0, 0, 0), 0.0) - target
        slope = shifted.get((1, 0, 0), 0.0)
        if slope <= 0:
            raise ModelError("the swept current does not rise with the gate voltage")
        offset -= error / slope
        if abs(error) <= 1e-9 * abs(target):
            break
    else:
        raise ModelError("the gate offset for the operating current does not converge")
    gate_span = np.ptp(points[:, 0]) / 2
    if gate_span > 0 and abs(offset) > gate_span / 2:
        raise ModelError(f"the operating current lies {offset * 1e3:.1f} mV from the sweep centre, "
                         "too far out for its fit")
    shifted = shift_polynomial(fit, (offset, 0.0, 0.0))
    return {powers: value for powers, value in shifted.items() if 1 <= sum(powers) <= order}, offset


def fit_charges(points, capacitances, centre, order=3, fit_order=4):
    """Taylor coefficients of terminal charges from their capacitances on a grid.

    capacitances[(t, j)] holds dQt/dvj at each of the points (vg, vd, vs), for every charge t
    and every swept terminal j. A polynomial charge of total order fit_order is fitted to all
    its derivatives at once and expanded about centre. Returns {t: {(a, b, c): coefficient}}
    for 1 <= a+b+c <= order.
    """
    points = np.asarray(points, dtype=float) - np.asarray(centre, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3:
        raise ModelError("the capacitance grid needs (vg, vd, vs) points")
    swept = sorted({j for _, j in capacitances})
    distinct = [len(np.unique(np.round(points[:, index], 9))) for index in range(3)]
    terms = [powers for powers in monomials(fit_order, 3)
             if sum(powers) >= 1 and all(powers[index] <= max(distinct[index] - 1, 0) + (index in swept)
                                         for index in range(3))]
    terms = [powers for powers in terms if all(powers[index] == 0 or index in swept for index in range(3))]
    charges = {}
    for t in sorted({t for t, _ in capacitances}):
        rows, values = [], []
        for j in swept:
            if (t, j) not in capacitances:
                raise ModelError(f"no capacitance of charge {TERMINALS[t]} against terminal {TERMINALS[j]}")
            data = np.asarray(capacitances[(t, j)], dtype=float)
            if data.shape != (len(points),) or not np.all(np.isfinite(data)):
                raise ModelError(f"capacitances of charge {TERMINALS[t]} are garbled")
            columns = []
            for powers in terms:
                if powers[j] == 0:
                    columns.append(np.zeros(len(points)))
                    continue
                lowered = list(powers)
                lowered[j] -= 1
                columns.append(powers[j] * np.prod(points ** np.array(lowered), axis=1))
            rows.append(np.column_stack(columns))
            values.append(data)
        matrix = np.vstack(rows)
        scale = np.max(np.abs(matrix), axis=0)
        scale[scale == 0] = 1.0
        solution, _, rank, _ = np.linalg.lstsq(matrix / scale, np.concatenate(values), rcond=None)
        if rank < len(terms):
            raise ModelError("the capacitance grid does not determine every charge term")
        charges[TERMINALS[t]] = {powers: value / size for powers, value, size in zip(terms, solution, scale)
                                 if sum(powers) <= order}
    return charges


# Spectra as {(m, n, order): two-sided amplitude}

def spectrum_product(left, right, order=3):
    result = {}
    for (m1, n1, o1), a in left.items():
        for (m2, n2, o2), b in right.items():
            if o1 + o2 > order:
                continue
            key = (m1 + m2, n1 + n2, o1 + o2)
            result[key] = result.get(key, 0) + a * b
    return result


def polynomial_spectrum(coefficients, variables, order):
    """Spectrum of sum c * x^a y^b z^c over monomials of degree 2 and above, at one order."""
    result = {}
    for powers, value in coefficients.items():
        if sum(powers) < 2 or value == 0:
            continue
        term = {(0, 0, 0): 1.0}
        for variable, power in zip(variables, powers):
            for _ in range(power):
                term = spectrum_product(term, variable, order)
        for key, amplitude in term.items():
            if key[2] == order:
                result[key] = result.get(key, 0) + value * amplitude
    return result


class Network:
    """Transfer impedances of the linear circuit, from .ac.

    z[(node, source)][key] is the node voltage for a unit phasor of source at the
    frequency of key (m, n). A source is "input" (the tone EMF) or a device name (unit
    current across its channel, drain to source, or into its gate for "NAME.gate").
    """

    def __init__(self, z):
        self.z = z

    def __call__(self, node, source, key):
        if node is None:
            return 0.0
        if (key[0], key[1]) == (0, 0):
            raise ModelError("DC terms are not carried")
        positive = frequency(key) > 0
        lookup = key if positive else (-key[0], -key[1])
        try:
            value = self.z[(node, source)][lookup]
        except KeyError:
            raise ModelError(f"no transfer from {source} to {node} at {lookup}") from None
        return value if positive else np.conj(value)


def node_spectrum(network, node, currents, amplitude):
    """Spectrum of one node: first order from the tones, higher orders from the currents."""
    result = {}
    if node is None:
        return result
    for key in FIRST:
        result[key + (1,)] = network(node, "input", key) * amplitude / 2
    for (m, n, order), sources in currents.items():
        result[(m, n, order)] = sum(network(node, source, (m, n)) * value
                                    for source, value in sources.items())
    return result


def terminal_spectrum(device, spectra, terminal):
    """Spectrum of a terminal's voltage, less the bulk's where the device names its bulk node."""
    node = device.nodes.get(terminal)
    result = dict(spectra[node]) if node else {}
    bulk = device.nodes.get("b")
    if bulk:
        for key, value in spectra[bulk].items():
            result[key] = result.get(key, 0) - value
    return result


def device_currents(devices, spectra, order, keys):
    """Nonlinear channel and charge currents of every device at one order."""
    currents = {}
    for device in devices:
        variables = [terminal_spectrum(device, spectra, terminal) for terminal in TERMINALS]
        channel = polynomial_spectrum(device.current, variables, order)
        charges = {terminal: polynomial_spectrum(coefficients, variables, order)
                   for terminal, coefficients in device.charge.items()
                   if coefficients and device.nodes[terminal]}
        for key in keys:
            full = key + (order,)
            omega = 2j * math.pi * frequency(key)
            currents.setdefault(full, {})[device.name] = channel.get(full, 0.0)
            for terminal, charge in charges.items():
                currents[full][f"{device.name}.{terminal}"] = omega * charge.get(full, 0.0)
    return currents


@dataclass(frozen=True)
class Intermod:
    """Output phasors of a two-tone test at the model's input amplitude."""
    x1: complex
    x2: complex
    outputs: dict

    def load_currents(self, resistance, capacitance):
        tones = twotone.tone_frequencies(F1, F2)
        return {key: self.outputs[key] * (1 / resistance + 2j * math.pi * tones[key] * capacitance)
                for key in tones}

    def iip3(self):
        fund_low = 20 * math.log10(abs(self.outputs["f1"]))
        fund_high = 20 * math.log10(abs(self.outputs["f2"]))
        im3_low = 20 * math.log10(abs(self.outputs["low"]))
        im3_high = 20 * math.log10(abs(self.outputs["high"]))
        low = PIN_DBM + (fund_low - im3_low) / 2
        high = PIN_DBM + (fund_high - im3_high) / 2
        return {"iip3_dbm": min(low, high), "iip3_low_dbm": low, "iip3_high_dbm": high}

    def g3(self, resistance, capacitance):
        """Complex G3 of both products, in A/V^3 of load current per matched input voltage."""
        current = self.load_currents(resistance, capacitance)
        x1, x2 = self.x1 / 2, self.x2 / 2
        return {
            "low": complex(trim.complex_g3(current["low"], current["f1"], x1, x2)),
            "high": complex(trim.complex_g3(current["high"], current["f2"], x2, x1)),
        }


def intermod(devices, network, output, amplitude=AMPLITUDE):
    """Two-tone output phasors by the method of nonlinear currents, to third order."""
    nodes = {node for device in devices for node in device.nodes.values()}
    nodes.discard(None)
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ModelError(f"repeated device names {names}")

    # First order, then the second-order currents and node voltages
    spectra = {node: node_spectrum(network, node, {}, amplitude) for node in nodes}
    second = device_currents(devices, spectra, 2, SECOND)
    spectra = {node: node_spectrum(network, node, second, amplitude) for node in nodes}

    # Third-order currents to the output
    third = device_currents(devices, spectra, 3, THIRD)
    product_phasor = {}
    for key in THIRD:
        sources = third[key + (3,)]
        product_phasor[key] = 2 * sum(network(output, source, key) * value
                                      for source, value in sources.items())
    outputs = {
        "f1": network(output, "input", (1, 0)) * amplitude,
        "f2": network(output, "input", (0, 1)) * amplitude,
        "low": product_phasor[(2, -1)],
        "high": product_phasor[(-1, 2)],
    }
    for key, value in outputs.items():
        if not np.isfinite(value) or value == 0:
            raise ModelError(f"the {key} output phasor is {value}")
    return Intermod(x1=complex(amplitude), x2=complex(amplitude), outputs=outputs)


def stage_intermod(devices, network, output, amplitude=AMPLITUDE):
    """Third-order output of each device alone, the others kept linear."""
    return {device.name: intermod([device], network, output, amplitude) for device in devices}
