"""Two-tone IIP3 after trim, on transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import model_trim
from benches.model_trim import strip_includes, write_spiceinit
from lna import trim, twotone

ROOT = Path(__file__).resolve().parent.parent
TRIM_CODES = trim.DEFAULT_CODES
TRIM_VDD = 1.2
TRIM_TEMP = 27
COARSE_STEP = "4p"
FINE_STEP = "2p"
LOAD_RESISTANCE = 5e3
LOAD_CAPACITANCE = 150e-15

# Two tones of -30 dBm available power from 50 Ohm, 20 mV EMF each
BODY = """
* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k

* Enable through 1 kOhm
Ven en_s 0 {{vdd}}
Ren en_s en 1k

* Two tones behind 50 Ohm
Vtone1 src tone2 dc 0 sin(0 {amplitude} 2.43g)
Vtone2 tone2 0 dc 0 sin(0 {amplitude} 2.47g)
Rsrc src rfin 50

.control
option method=gear reltol=1e-4 klu
save v(src) v(rfout)
tran {step} 120n 0 {step}
wrdata {name}.txt v(src) v(rfout)
.endc
.end
"""


def log(message):
    print(message, file=sys.stderr, flush=True)


def deck_text(header, code, step, name, amplitude="20m"):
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
        BODY.format(step=step, name=name, amplitude=amplitude),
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


def simulate(folder, header, code, step, name):
    path = run_deck(folder, name, deck_text(header, code, step, name))
    measurement = twotone.measure_file(path, names=["src", "rfout"])
    log(f"{name}: IIP3 {measurement.iip3_dbm:.2f} dBm, IM3 {measurement.im3_low_dbc:.1f} dBc")
    return measurement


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


def transistor_trim(folder, header):
    """Trim from coarse two-tones at the fit codes, as before the model existed."""
    log(f"trim two-tones at codes {TRIM_CODES}, {TRIM_VDD} V, {TRIM_TEMP} C, step {COARSE_STEP}")
    sweeps = [simulate(folder, trim_header(header), code, COARSE_STEP, f"trim_code{code}")
              for code in TRIM_CODES]
    f_low = 2 * twotone.F1 - twotone.F2
    im3 = [load_current(m.y3, f_low) for m in sweeps]
    fund = [load_current(m.y1, twotone.F1) for m in sweeps]

    # Refer G3 to the matched input voltage, half the EMF
    x1 = [m.x1 / 2 for m in sweeps]
    x2 = [m.x2 / 2 for m in sweeps]
    result = trim.trim_sweep(list(TRIM_CODES), im3, fund, x1, x2)
    by_code = dict(zip(TRIM_CODES, sweeps))
    for code in TRIM_CODES:
        print(f"iip3_code{code}_coarse_dbm = {by_code[code].iip3_dbm:.4f}")
        for side, value in product_g3(by_code[code]).items():
            print(f"g3_{side}_i_code{code} = {value.real:.6g}")
            print(f"g3_{side}_q_code{code} = {value.imag:.6g}")
    return result


def model_trim_code(folder, header):
    """Trim from the model's IM3 at the fit codes, in one ngspice session."""
    log(f"model IM3 at codes {TRIM_CODES}, {TRIM_VDD} V, {TRIM_TEMP} C")
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    sample = model_trim.Sample(folder, header, netlist_text)
    try:
        result, fits = model_trim.trim_code(sample, TRIM_CODES)
    finally:
        sample.close()
    for code, (intermod, _) in fits.items():
        print(f"model_iip3_code{code}_dbm = {intermod.iip3()['iip3_dbm']:.4f}")
        for side, value in intermod.g3(LOAD_RESISTANCE, LOAD_CAPACITANCE).items():
            print(f"model_g3_{side}_i_code{code} = {value.real:.6g}")
            print(f"model_g3_{side}_q_code{code} = {value.imag:.6g}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 after trim, on transistors.")
    parser.add_argument("--trim", choices=("model", "transistors"), default="model",
                        help="take the three IM3 values from the model or from coarse two-tones")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    write_spiceinit(folder)

    # Find the code at 1.2 V and 27 C on this corner's process
    if args.trim == "model":
        result = model_trim_code(folder, header)
    else:
        result = transistor_trim(folder, header)
    log(f"trim code {result.code}{' (clipped)' if result.clipped else ''}")

    # Measure at the code, at the row's supply and temperature
    final = simulate(folder, header, result.code, FINE_STEP, f"measure_code{result.code}")
    print(f"iip3_dbm = {final.iip3_dbm:.4f}")
    print(f"iip3_low_dbm = {final.iip3_low_dbm:.4f}")
    print(f"iip3_high_dbm = {final.iip3_high_dbm:.4f}")
    print(f"trim_code = {result.code}")
    print(f"trim_clipped = {int(result.clipped)}")
    print(f"trim_vdd = {TRIM_VDD}")
    print(f"trim_temp = {TRIM_TEMP}")
    for code, value in zip(result.codes, result.g3):
        print(f"g3_code{code} = {value:.6g}")

    # Print in-phase and quadrature G3 of both products at the trimmed code
    for side, value in product_g3(final).items():
        print(f"g3_{side}_i_trimmed_code{result.code} = {value.real:.6g}")
        print(f"g3_{side}_q_trimmed_code{result.code} = {value.imag:.6g}")
    print(f"measure_vdd = {os.environ['SIGNOFF_VDD']}")
    print(f"measure_temp = {os.environ['SIGNOFF_TEMP']}")


if __name__ == "__main__":
    main()
