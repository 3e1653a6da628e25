"""Model against the transistor two-tone."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lna import sample as model_sample
from lna import transistor, trim, twotone
from lna.decks import log, write_spiceinit

COMPARE_CODES = (0, 31)
JOBS = 6


def transistor_runs(folder, header, codes, trimmed, jobs=JOBS):
    """Coarse two-tones at the compared and fit codes, and fine ones at two powers at the trimmed code."""
    runs = {("trimmed", pin): (trimmed, transistor.FINE_STEP, f"fine_code{trimmed}_{twotone.power_label(pin)}", pin)
            for pin in transistor.MEASURE_PINS}
    runs.update({code: (code, transistor.COARSE_STEP, f"coarse_code{code}", twotone.PIN_DBM) for code in codes})

    # Submit the fine runs first, since they take longest
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(transistor.simulate, folder, header, code, step, name, pin)
                   for key, (code, step, name, pin) in runs.items()}
        return {key: future.result() for key, future in futures.items()}


def voltage_g3(measurement):
    """Complex G3 of the lower product in V/V^3 of a node voltage per matched input voltage."""
    outputs = measurement.outputs
    return complex(trim.complex_g3(outputs["low"], outputs["f1"], measurement.x1 / 2, measurement.x2 / 2))


def compare_trimmed(label, model_iip3, trimmed):
    """Print model and transistor IIP3 of each product, the transistors' at the worse power."""
    errors = []
    for side in ("low", "high"):
        measured = min(getattr(run, f"iip3_{side}_dbm") for run in trimmed)
        modelled = model_iip3[f"iip3_{side}_dbm"]
        errors.append(abs(modelled - measured))
        print(f"model_iip3{label}_{side}_trimmed_dbm = {modelled:.4f}")
        print(f"transistor_iip3{label}_{side}_trimmed_dbm = {measured:.4f}")
        print(f"error{label}_trimmed_{side}_db = {errors[-1]:.4f}")
    return max(errors)


def arguments():
    parser = argparse.ArgumentParser(description="Model against the transistor two-tone.")
    parser.add_argument("--trimmed-only", action="store_true",
                        help="run only the fine two-tones at the trimmed code, without codes 0, 31 and the fit codes")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice two-tones at a time")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    return args


def main():
    args = arguments()
    compare_codes = () if args.trimmed_only else COMPARE_CODES
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Trim on the model, then take its IM3 at the compared codes
    sample = model_sample.Sample(folder, header, netlist_text)
    try:
        log(f"model trim at codes {trim.DEFAULT_CODES}")
        found, fits = model_sample.trim_code(sample, trim.DEFAULT_CODES)
        code = found.code
        log(f"model trim code {code}")
        models = dict(fits)
        for compared in compare_codes + (code,):
            if compared not in models or (vdd, temp) != (model_sample.TRIM_VDD, model_sample.TRIM_TEMP):
                models[compared] = sample.evaluate(compared, vdd, temp)
    finally:
        sample.close()

    # Run the transistor two-tones on the same corner
    write_spiceinit(folder)
    codes = [] if args.trimmed_only else sorted(set(COMPARE_CODES) | set(trim.DEFAULT_CODES))
    log(f"transistor two-tones at codes {codes} ({transistor.COARSE_STEP}) and {code} "
        f"({transistor.FINE_STEP}, {', '.join(f'{pin:g}' for pin in transistor.MEASURE_PINS)} dBm), "
        f"{args.jobs} at a time, {vdd:g} V, {temp:g} C")
    measured = transistor_runs(folder, header, codes, code, args.jobs)
    trimmed = [measured[("trimmed", pin)] for pin in transistor.MEASURE_PINS]

    # Compare IIP3 at codes 0 and 31
    print(f"trim_code = {code}")
    if args.trimmed_only:
        print(f"trim_clipped = {int(found.clipped)}")
        print(f"trim_zero = {found.zero:.4f}")
        print(f"trim_vdd = {model_sample.TRIM_VDD:g}")
        print(f"trim_temp = {model_sample.TRIM_TEMP:g}")
        print(f"measure_vdd = {vdd:g}")
        print(f"measure_temp = {temp:g}")
    for compared in compare_codes:
        model_iip3 = models[compared].intermod().iip3()
        run = measured[compared]["rfout"]
        print(f"model_iip3_code{compared}_dbm = {model_iip3['iip3_dbm']:.4f}")
        print(f"transistor_iip3_code{compared}_dbm = {run.iip3_dbm:.4f}")
        print(f"error_code{compared}_db = {abs(model_iip3['iip3_dbm'] - run.iip3_dbm):.4f}")

    # Compare both products at the trimmed code, at rfout and at rfd
    at_code = models[code]
    error = compare_trimmed("", at_code.intermod().iip3(), [run["rfout"] for run in trimmed])
    print(f"error_trimmed_db = {error:.4f}")
    error = compare_trimmed("_rfd", at_code.intermod(model_sample.RFD).iip3(), [run["rfd"] for run in trimmed])
    print(f"error_rfd_db = {error:.4f}")
    if args.trimmed_only:
        for pin, run in zip(transistor.MEASURE_PINS, trimmed):
            for node, label in (("rfout", ""), ("rfd", "_rfd")):
                for side in ("low", "high"):
                    print(f"transistor_iip3{label}_{side}_{twotone.power_label(pin)}_dbm = "
                          f"{getattr(run[node], f'iip3_{side}_dbm'):.4f}")

    # Print G3 of model and transistors side by side
    rows = [(f"code{fit}", models[fit], measured[fit]["rfout"]) for fit in codes]
    rows += [(f"trimmed_code{code}_{twotone.power_label(pin)}", at_code, measured[("trimmed", pin)]["rfout"])
             for pin in transistor.MEASURE_PINS]
    log("G3 in A/V^3 of load current, model | transistors")
    for label, evaluation, run in rows:
        model_g3 = evaluation.intermod().g3(model_sample.LOAD_RESISTANCE, model_sample.LOAD_CAPACITANCE)
        transistor_g3 = transistor.product_g3(run)
        for side in ("low", "high"):
            m, t = model_g3[side], transistor_g3[side]
            log(f"  {label:>20} {side:>4}: {m.real:+8.4f} {m.imag:+8.4f}j | {t.real:+8.4f} {t.imag:+8.4f}j")
            print(f"model_g3_{side}_i_{label} = {m.real:.6g}")
            print(f"model_g3_{side}_q_{label} = {m.imag:.6g}")
            print(f"transistor_g3_{side}_i_{label} = {t.real:.6g}")
            print(f"transistor_g3_{side}_q_{label} = {t.imag:.6g}")
    model_rfd = voltage_g3(at_code.intermod(model_sample.RFD))
    for pin, run in zip(transistor.MEASURE_PINS, trimmed):
        measured_rfd = voltage_g3(run["rfd"])
        log(f"  rfd {twotone.power_label(pin)} low, V/V^3: {model_rfd.real:+8.3f} {model_rfd.imag:+8.3f}j | "
            f"{measured_rfd.real:+8.3f} {measured_rfd.imag:+8.3f}j")

    if args.trimmed_only:
        return

    # The trim's authority: the model's in-phase swing over its largest in-phase error at the fit codes
    in_phase = {fit: evaluation.intermod().g3(model_sample.LOAD_RESISTANCE, model_sample.LOAD_CAPACITANCE)["low"].real
                for fit, evaluation in models.items()}
    swing = max(in_phase.values()) - min(in_phase.values())
    worst = max(abs(in_phase[fit] - transistor.product_g3(measured[fit]["rfout"])["low"].real)
                for fit in trim.DEFAULT_CODES)
    print(f"model_g3_swing = {swing:.6g}")
    print(f"model_g3_error_fit_codes = {worst:.6g}")
    print(f"trim_authority = {swing / worst:.4f}")

    # Print each device's IIP3 alone at the compared codes
    for compared in COMPARE_CODES + (code,):
        for name in models[compared].names():
            print(f"model_iip3_{name}_alone_code{compared}_dbm = "
                  f"{models[compared].alone(name).iip3()['iip3_dbm']:.4f}")


if __name__ == "__main__":
    main()
