"""Two-tone IIP3 after trim, on transistors."""

import argparse
import os
from pathlib import Path

from lna import trim, twotone
from lna.decks import log, write_spiceinit
from lna.sample import Sample, trim_code
from lna.transistor import (COARSE_STEP, FINE_STEP, LOAD_CAPACITANCE, LOAD_RESISTANCE, TRIM_TEMP,
                            TRIM_VDD, load_current, power_figures, product_g3, simulate,
                            simulate_powers, trim_header)

TRIM_CODES = trim.DEFAULT_CODES


def transistor_trim(folder, header):
    """Trim from coarse two-tones at the fit codes, as before the model existed."""
    log(f"trim two-tones at codes {TRIM_CODES}, {TRIM_VDD} V, {TRIM_TEMP} C, step {COARSE_STEP}")
    sweeps = [simulate(folder, trim_header(header), code, COARSE_STEP, f"trim_code{code}")["rfout"]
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
    sample = Sample(folder, header, netlist_text)
    try:
        result, fits = trim_code(sample, TRIM_CODES)
    finally:
        sample.close()
    for code, evaluation in fits.items():
        intermod = evaluation.intermod()
        print(f"model_iip3_code{code}_dbm = {intermod.iip3()['iip3_dbm']:.4f}")
        for side, value in intermod.g3(LOAD_RESISTANCE, LOAD_CAPACITANCE).items():
            print(f"model_g3_{side}_i_code{code} = {value.real:.6g}")
            print(f"model_g3_{side}_q_code{code} = {value.imag:.6g}")
    return result


def node_figure(name, node):
    """A figure's name at rfout, or with rfd after its first word at rfd."""
    if node == "rfout":
        return name
    first, rest = name.split("_", 1)
    return f"{first}_{node}_{rest}"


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

    # Measure at the code at two powers, at the row's supply and temperature
    runs = simulate_powers(folder, header, result.code, FINE_STEP, f"measure_code{result.code}")
    for node in ("rfout", "rfd"):
        for name, value in power_figures(runs, node).items():
            print(f"{node_figure(name, node)} = {value:.4f}")
    print(f"trim_code = {result.code}")
    print(f"trim_clipped = {int(result.clipped)}")
    print(f"trim_vdd = {TRIM_VDD}")
    print(f"trim_temp = {TRIM_TEMP}")
    for code, value in zip(result.codes, result.g3):
        print(f"g3_code{code} = {value:.6g}")

    # Print in-phase and quadrature G3 of both products at the trimmed code, at each power
    for pin, run in runs.items():
        suffix = "" if pin == twotone.PIN_DBM else f"_{twotone.power_label(pin)}"
        for side, value in product_g3(run["rfout"]).items():
            print(f"g3_{side}_i_trimmed_code{result.code}{suffix} = {value.real:.6g}")
            print(f"g3_{side}_q_trimmed_code{result.code}{suffix} = {value.imag:.6g}")
    print(f"measure_vdd = {os.environ['SIGNOFF_VDD']}")
    print(f"measure_temp = {os.environ['SIGNOFF_TEMP']}")


if __name__ == "__main__":
    main()
