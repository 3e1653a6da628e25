"""Model trim and IIP3 of one mismatch sample."""

import argparse
import math
import os
import sys
from pathlib import Path

from lna import trim
from lna.decks import log
from lna.sample import (LOAD_CAPACITANCE, LOAD_RESISTANCE, OUTPUT, OUTPUT_NAMES, RFD, TRIM_TEMP,
                        TRIM_VDD, VARIANTS, Sample, trim_code)


def print_g3(label, result):
    for side, value in result.g3(LOAD_RESISTANCE, LOAD_CAPACITANCE).items():
        print(f"g3_{side}_i_{label} = {value.real:.6g}")
        print(f"g3_{side}_q_{label} = {value.imag:.6g}")


def print_split(evaluation):
    """IIP3 to rfd, each device alone and the whole with each device or the output stage linear."""
    whole = evaluation.intermod().iip3()["iip3_dbm"]
    for name, value in evaluation.intermod(RFD).iip3().items():
        print(f"{name.replace('iip3', 'iip3_rfd')} = {value:.4f}")
    for name in evaluation.names():
        print(f"iip3_{name}_alone_dbm = {evaluation.alone(name).iip3()['iip3_dbm']:.4f}")
        print(f"iip3_{name}_alone_rfd_dbm = {evaluation.alone(name, RFD).iip3()['iip3_dbm']:.4f}")
        print(f"iip3_{name}_linear_dbm = {evaluation.intermod(linear=[name]).iip3()['iip3_dbm']:.4f}")
    out_linear = evaluation.intermod(linear=OUTPUT_NAMES).iip3()["iip3_dbm"]
    print(f"iip3_out_linear_dbm = {out_linear:.4f}")
    print(f"output_cost_db = {out_linear - whole:.4f}")

    # The output stage's own IIP3 at rfd: its input-referred IIP3 with every other device linear,
    # raised by A_rfd, the gain from the matched input (half the source EMF) to rfd. Both are in
    # dBm of a 50 Ohm port driven to the same voltage.
    to_rfd = 2 * abs(evaluation.network(RFD, "input", (1, 0)))
    to_out = 2 * abs(evaluation.network(OUTPUT, "input", (1, 0)))
    a_rfd_db = 20 * math.log10(to_rfd)
    others = [name for name in evaluation.names() if name not in OUTPUT_NAMES]
    stage_alone = evaluation.intermod(linear=others).iip3()["iip3_dbm"]
    print(f"a_rfd_db = {a_rfd_db:.4f}")
    print(f"stage_gain_db = {20 * math.log10(to_out / to_rfd):.4f}")
    print(f"iip3_stage_alone_dbm = {stage_alone:.4f}")
    print(f"iip3_stage_rfd_dbm = {stage_alone + a_rfd_db:.4f}")


def print_trim(found):
    """The trim's code, zero and G3 at the fit codes."""
    if found.fallback:
        log(f"G3 has one sign at every fit code, so the trim takes code {found.code}")

    # Count a clipped code as a failed trim for row trim_found, though its IIP3 is still measured
    print(f"trim_code = {found.code}")
    print(f"trim_zero = {found.zero:.4f}")
    print(f"trim_clipped = {int(found.clipped)}")
    print(f"trim_failed = {int(found.clipped)}")
    for fit_code, value in zip(found.codes, found.g3):
        print(f"g3_code{fit_code} = {value:.6g}")


def print_shifts(sample, found):
    """The trim's zero with 5% more current in M1 and in the output stage, from the same fit codes."""
    # Give no shift where G3 has one sign at every fit code, because the zero is then the
    # straight line's through the end codes and not the parabola's
    if found.fallback:
        log("G3 has one sign at every fit code, so the trim's zero shifts are not given")
        return
    shifts = {}
    for variant in VARIANTS:
        # A variant that finds no falling zero leaves its rows unmeasured
        try:
            shifted, _ = trim_code(sample, found.codes, variant)
        except trim.TrimError as error:
            log(f"the trim of variant {variant} failed: {error}")
            return
        if shifted.fallback:
            log(f"G3 of variant {variant} has one sign at every fit code, so its zero shift is not given")
            return
        shifts[variant] = shifted.zero - found.zero
        print(f"trim_zero_{variant}_up5 = {shifted.zero:.4f}")
        print(f"{variant}_shift_codes = {shifts[variant]:.4f}")
    print(f"null_follows_m1 = {abs(shifts['m1']) / abs(shifts['out']):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model trim and IIP3 of one mismatch sample.")
    parser.add_argument("--code", type=int, help="hold this code instead of trimming")
    parser.add_argument("--codes", help="comma-separated codes to report instead of trimming")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Trim the netlist variants on the nominal sample alone, to keep the mismatch runs short
    nominal = not os.environ.get("SIGNOFF_SEED")
    trimming = args.code is None and not args.codes
    sample = Sample(folder, header, netlist_text, VARIANTS if nominal and trimming else ())
    try:
        if args.codes:
            for code in [int(word) for word in args.codes.split(",")]:
                result = sample.evaluate(code, vdd, temp).intermod()
                for name, value in result.iip3().items():
                    print(f"model_{name}_code{code} = {value:.4f}")
                print_g3(f"code{code}", result)
            return 0

        if trimming:
            log(f"model IM3 at codes {trim.DEFAULT_CODES}, {TRIM_VDD} V, {TRIM_TEMP} C")
            # Report a G3 that rises through zero as a figure, since a production part would
            # fail there too. No IIP3 is printed, so the IIP3 rows read it as unmeasured.
            try:
                found, fits = trim_code(sample, trim.DEFAULT_CODES)
            except trim.SignError as error:
                log(f"the trim failed: {error}")
                print("trim_failed = 1")
                return 0
            code = found.code
            print_trim(found)
            for fit_code, evaluation in fits.items():
                print_g3(f"code{fit_code}", evaluation.intermod())
        else:
            code = args.code
            print(f"held_code = {code}")

        # Judge the code at the corner's supply and temperature
        evaluation = sample.evaluate(code, vdd, temp)
        result = evaluation.intermod()
        for name, value in result.iip3().items():
            print(f"{name} = {value:.4f}")
        print_g3("at_code", result)
        print_split(evaluation)
        print(f"measure_vdd = {vdd}")
        print(f"measure_temp = {temp}")

        # Run the variants last, since ngspice loses the main circuit's deck for alterparam
        # once another circuit has been reset
        if trimming and nominal:
            print_shifts(sample, found)
    finally:
        sample.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
