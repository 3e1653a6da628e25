"""Model against the transistor two-tone."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lna import sample as model_sample
from lna import transistor, trim
from lna.decks import write_spiceinit

COMPARE_CODES = (0, 31)
JOBS = 6


def log(message):
    print(message, file=sys.stderr, flush=True)


def transistor_runs(folder, header, codes, trimmed):
    """Two-tones at the compared and fit codes with the coarse step, and at the trimmed code with the fine one."""
    runs = {code: (transistor.COARSE_STEP, f"coarse_code{code}") for code in codes}
    runs[("trimmed", trimmed)] = (transistor.FINE_STEP, f"fine_code{trimmed}")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(transistor.simulate, folder, header,
                                    key[1] if isinstance(key, tuple) else key, step, name)
                   for key, (step, name) in runs.items()}
        return {key: future.result() for key, future in futures.items()}


def main():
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
        models = {fit: result for fit, (result, _) in fits.items()}
        stages = {}
        for compared in COMPARE_CODES + (code,):
            if compared not in models or (vdd, temp) != (model_sample.TRIM_VDD, model_sample.TRIM_TEMP):
                models[compared], stages[compared] = sample.intermod(compared, vdd, temp)
    finally:
        sample.close()

    # Run the transistor two-tones on the same corner
    write_spiceinit(folder)
    codes = sorted(set(COMPARE_CODES) | set(trim.DEFAULT_CODES))
    log(f"transistor two-tones at codes {codes} ({transistor.COARSE_STEP}) and {code} "
        f"({transistor.FINE_STEP}), {JOBS} at a time")
    measured = transistor_runs(folder, header, codes, code)

    # Compare IIP3 at codes 0 and 31 and both products at the trimmed code
    print(f"trim_code = {code}")
    for compared in COMPARE_CODES:
        model_iip3 = models[compared].iip3()
        run = measured[compared]
        print(f"model_iip3_code{compared}_dbm = {model_iip3['iip3_dbm']:.4f}")
        print(f"transistor_iip3_code{compared}_dbm = {run.iip3_dbm:.4f}")
        print(f"error_code{compared}_db = {abs(model_iip3['iip3_dbm'] - run.iip3_dbm):.4f}")
    model_iip3 = models[code].iip3()
    run = measured[("trimmed", code)]
    errors = []
    for side, value in (("low", run.iip3_low_dbm), ("high", run.iip3_high_dbm)):
        error = abs(model_iip3[f"iip3_{side}_dbm"] - value)
        errors.append(error)
        print(f"model_iip3_{side}_trimmed_dbm = {model_iip3[f'iip3_{side}_dbm']:.4f}")
        print(f"transistor_iip3_{side}_trimmed_dbm = {value:.4f}")
        print(f"error_trimmed_{side}_db = {error:.4f}")
    print(f"error_trimmed_db = {max(errors):.4f}")

    # Print G3 of model and transistors side by side
    rows = [(f"code{fit}", models[fit], measured[fit]) for fit in codes]
    rows.append((f"trimmed_code{code}", models[code], run))
    log("G3 in A/V^3 of load current, model | transistors")
    for label, result, run in rows:
        model_g3 = result.g3(model_sample.LOAD_RESISTANCE, model_sample.LOAD_CAPACITANCE)
        transistor_g3 = transistor.product_g3(run)
        for side in ("low", "high"):
            m, t = model_g3[side], transistor_g3[side]
            log(f"  {label:>16} {side:>4}: {m.real:+8.4f} {m.imag:+8.4f}j | {t.real:+8.4f} {t.imag:+8.4f}j")
            print(f"model_g3_{side}_i_{label} = {m.real:.6g}")
            print(f"model_g3_{side}_q_{label} = {m.imag:.6g}")
            print(f"transistor_g3_{side}_i_{label} = {t.real:.6g}")
            print(f"transistor_g3_{side}_q_{label} = {t.imag:.6g}")

    # Print each device's IIP3 alone at the compared codes
    for compared, by_device in stages.items():
        for name, stage in by_device.items():
            print(f"model_iip3_{name}_alone_code{compared}_dbm = {stage.iip3()['iip3_dbm']:.4f}")


if __name__ == "__main__":
    main()
