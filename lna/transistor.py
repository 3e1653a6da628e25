# Transistor two-tone decks

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lna import trim, twotone
from lna.decks import log, strip_includes

ROOT = Path(__file__).resolve().parent.parent
TRIM_VDD = 1.2
TRIM_TEMP = 27
COARSE_STEP = "4p"
FINE_STEP = "2p"
LOAD_RESISTANCE = 5e3
LOAD_CAPACITANCE = 150e-15

# Powers a tone of the measurement at the trimmed code
MEASURE_PINS = (-40.0, -30.0)

# Nodes that the two-tone writes, source EMF first
PROBES = {"src": "v(src)", "rfout": "v(rfout)", "rfd": "v(xdut.rfd)"}
OUTPUTS = ("rfout", "rfd")

BODY = """
* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k

* Enable through 1 kOhm
Ven en_s 0 {{vdd}}
Ren en_s en 1k

* Two tones behind 50 Ohm
Vtone1 src tone2 dc 0 sin(0 {amplitude} {f1:g})
Vtone2 tone2 0 dc 0 sin(0 {amplitude} {f2:g})
Rsrc src rfin 50

.control
option method=gear reltol=1e-4 klu
save {vectors}
tran {step} 120n 0 {step}
wrdata {name}.txt {vectors}
.endc
.end
"""


def deck_text(header, code, step, name, pin_dbm=twotone.PIN_DBM):
    netlist = os.environ["SIGNOFF_NETLIST"]
    top = strip_includes((ROOT / "ip" / "lna.spice").read_text())
    fixture = strip_includes((ROOT / "benches" / "fixture.spice").read_text())
    fixture = re.sub(r"^\.param code=\S+", f".param code={code}", fixture, flags=re.M)
    if f".param code={code}" not in fixture:
        raise RuntimeError("the fixture has no .param code line")
    return "\n".join([
        f"LNA two-tone at code {code}",
        header,
        f".include {netlist}",
        top,
        fixture,
        BODY.format(step=step, name=name, amplitude=f"{twotone.emf_amplitude(pin_dbm):.6g}",
                    f1=twotone.F1, f2=twotone.F2, vectors=" ".join(PROBES.values())),
    ])


def trim_header(header):
    """Corner header moved to the trim conditions, keeping process and mismatch."""
    text, count_temp = re.subn(r"^\.temp\s+\S+", f".temp {TRIM_TEMP}", header, flags=re.M)
    text, count_vdd = re.subn(r"^\.param vdd=\S+", f".param vdd={TRIM_VDD}", text, flags=re.M)
    if count_temp != 1 or count_vdd < 1:
        raise RuntimeError("the corner header has no single .temp line or no .param vdd line")
    return text


def run_deck(folder, name, text):
    """Run one deck in batch mode and return the file that its wrdata wrote."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Timestep too small" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {deck}; see {name}.log")
    return folder / f"{name}.txt"


def simulate(folder, header, code, step, name, pin_dbm=twotone.PIN_DBM):
    """Two-tone measurements at rfout and rfd, each against the source EMF."""
    path = run_deck(folder, name, deck_text(header, code, step, name, pin_dbm))
    waves = twotone.read_wrdata(path, list(PROBES))
    measurements = {node: twotone.measure(*waves["src"], *waves[node], pin_dbm=pin_dbm)
                    for node in OUTPUTS}
    log(f"{name}: IIP3 {measurements['rfout'].iip3_dbm:.2f} dBm at rfout, "
        f"{measurements['rfd'].iip3_dbm:.2f} dBm at rfd, {pin_dbm:g} dBm a tone")
    return measurements


def simulate_powers(folder, header, code, step, name, pins=MEASURE_PINS):
    """Two-tones at each input power, run side by side, as {pin: {node: TwoTone}}."""
    with ThreadPoolExecutor(max_workers=len(pins)) as pool:
        futures = {pin: pool.submit(simulate, folder, header, code, step,
                                    f"{name}_{twotone.power_label(pin)}", pin) for pin in pins}
        return {pin: future.result() for pin, future in futures.items()}


def power_figures(runs, node="rfout"):
    """The two-power figures of one node from simulate_powers."""
    return twotone.two_powers({pin: run[node] for pin, run in runs.items()})


def load_current(phasor, frequency):
    """Current into the mixer gate load for an output voltage phasor."""
    return phasor * (1 / LOAD_RESISTANCE + 2j * math.pi * frequency * LOAD_CAPACITANCE)


def product_g3(measurement):
    """Complex G3 (A/V^3) of the 2f1-f2 and 2f2-f1 products, each on its fundamental's phase."""
    tones = twotone.tone_frequencies(measurement.f1, measurement.f2)
    current = {key: load_current(measurement.outputs[key], tones[key]) for key in tones}
    x1, x2 = measurement.x1 / 2, measurement.x2 / 2
    return {
        "low": complex(trim.complex_g3(current["low"], current["f1"], x1, x2)),
        "high": complex(trim.complex_g3(current["high"], current["f2"], x2, x1)),
    }
