"""Model trim and IIP3 of one mismatch sample."""

import argparse
import os
import sys
from pathlib import Path

from lna import trim
from lna.decks import log
from lna.sample import LOAD_CAPACITANCE, LOAD_RESISTANCE, TRIM_TEMP, TRIM_VDD, Sample, trim_code


def print_g3(label, result):
    for side, value in result.g3(LOAD_RESISTANCE, LOAD_CAPACITANCE).items():
        print(f"g3_{side}_i_{label} = {value.real:.6g}")
        print(f"g3_{side}_q_{label} = {value.imag:.6g}")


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

    sample = Sample(folder, header, netlist_text)
    try:
        if args.codes:
            for code in [int(word) for word in args.codes.split(",")]:
                result, _ = sample.intermod(code, vdd, temp)
                for name, value in result.iip3().items():
                    print(f"model_{name}_code{code} = {value:.4f}")
                print_g3(f"code{code}", result)
            return 0

        if args.code is None:
            log(f"model IM3 at codes {trim.DEFAULT_CODES}, {TRIM_VDD} V, {TRIM_TEMP} C")
            # Report a trim that finds no falling zero as a figure, since a production part
            # would fail there too. No IIP3 is printed, so the IIP3 rows read it as unmeasured.
            try:
                found, fits = trim_code(sample, trim.DEFAULT_CODES)
            except trim.SignError as error:
                log(f"the trim failed: {error}")
                print("trim_failed = 1")
                return 0
            code = found.code
            print(f"trim_code = {code}")
            print(f"trim_clipped = {int(found.clipped)}")
            print(f"trim_failed = {int(found.clipped)}")
            for fit_code, value in zip(found.codes, found.g3):
                print(f"g3_code{fit_code} = {value:.6g}")
            for fit_code, (result, _) in fits.items():
                print_g3(f"code{fit_code}", result)
        else:
            code = args.code
            print(f"held_code = {code}")

        # Judge the code at the corner's supply and temperature
        result, stages = sample.intermod(code, vdd, temp)
        for name, value in result.iip3().items():
            print(f"{name} = {value:.4f}")
        print_g3("at_code", result)
        for name, stage in stages.items():
            print(f"iip3_{name}_alone_dbm = {stage.iip3()['iip3_dbm']:.4f}")
        print(f"measure_vdd = {vdd}")
        print(f"measure_temp = {temp}")
    finally:
        sample.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
