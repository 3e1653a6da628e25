# Two-tone IIP3 at a held code

import argparse
import os
import sys
from pathlib import Path

from lna import transistor
from lna.decks import log, write_spiceinit
from lna.trim import code_value

STEPS = {"coarse": transistor.COARSE_STEP, "fine": transistor.FINE_STEP}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_twotone")
    parser.add_argument("--code", required=True, help="code to hold, or $SIGNOFF_CODE")
    parser.add_argument("--step", choices=sorted(STEPS), required=True)
    args = parser.parse_args(argv)
    try:
        code = code_value(args.code)
    except ValueError as error:
        parser.error(str(error))

    # Simulate at the corner's own supply and temperature, with no trim
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    write_spiceinit(folder)
    log(f"two-tone at held code {code}, step {STEPS[args.step]}, "
        f"{os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C")
    measurement = transistor.simulate(folder, header, code, STEPS[args.step], f"held_code{code}")["rfout"]

    # Print IIP3 of both products and their G3 on the fundamental's phase
    print(f"iip3_dbm = {measurement.iip3_dbm:.4f}")
    print(f"iip3_low_dbm = {measurement.iip3_low_dbm:.4f}")
    print(f"iip3_high_dbm = {measurement.iip3_high_dbm:.4f}")
    print(f"held_code = {code}")
    for side, value in transistor.product_g3(measurement).items():
        print(f"g3_{side}_i = {value.real:.6g}")
        print(f"g3_{side}_q = {value.imag:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
