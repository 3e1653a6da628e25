# Two-tone IIP3 at a held code

import argparse
import os
import sys
from pathlib import Path

from benches import twotone as bench
from lna import trim

STEPS = {"coarse": bench.COARSE_STEP, "fine": bench.FINE_STEP}


def code_value(text):
    """A trim code from the command line or from signoff's --at code=N, which prints N.0."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"code {text!r} is not a number") from None
    if value != round(value) or not trim.CODE_MIN <= value <= trim.CODE_MAX:
        raise ValueError(f"code {text!r} is not a whole number from {trim.CODE_MIN} to {trim.CODE_MAX}")
    return int(value)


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
    bench.write_spiceinit(folder)
    bench.log(f"two-tone at held code {code}, step {STEPS[args.step]}, "
              f"{os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C")
    measurement = bench.simulate(folder, header, code, STEPS[args.step], f"held_code{code}")

    # Print IIP3 of both products and their G3 on the fundamental's phase
    print(f"iip3_dbm = {measurement.iip3_dbm:.4f}")
    print(f"iip3_low_dbm = {measurement.iip3_low_dbm:.4f}")
    print(f"iip3_high_dbm = {measurement.iip3_high_dbm:.4f}")
    print(f"held_code = {code}")
    for side, value in bench.product_g3(measurement).items():
        print(f"g3_{side}_i = {value.real:.6g}")
        print(f"g3_{side}_q = {value.imag:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
