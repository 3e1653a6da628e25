# Datasheet two-tones and one-tones

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lna import transistor, twotone
from lna.decks import log, write_spiceinit
from lna.trim import code_value

SOURCE_RESISTANCE = 50.0
TONE = 2.45e9
STEPS = {"coarse": transistor.COARSE_STEP, "fine": transistor.FINE_STEP}
STOP = "120n"
LATE_WINDOW = (80e-9, 40e-9)
COMPRESSION_DB = 1.0

ONE_TONE_BODY = """
* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k

* Enable through 1 kOhm
Ven en_s 0 {{vdd}}
Ren en_s en 1k

* One tone behind 50 Ohm
Vtone src 0 dc 0 sin(0 {amplitude} {frequency})
Rsrc src rfin 50

.control
option method=gear reltol=1e-4 klu
save v(src) v(rfout)
tran {step} {stop} 0 {step}
wrdata {name}.txt v(src) v(rfout)
.endc
.end
"""


class PowerError(ValueError):
    pass


def emf_amplitude(pin_dbm, resistance=SOURCE_RESISTANCE):
    """Peak EMF behind the source resistance that makes pin_dbm of available power."""
    if not math.isfinite(pin_dbm):
        raise PowerError(f"input power {pin_dbm} is not finite")
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (pin_dbm / 10))


def gain_db(time_in, value_in, time_out, value_out, frequency=TONE, start=twotone.WINDOW_START,
            length=twotone.WINDOW_LENGTH):
    """Gain from the matched input voltage, half the EMF, to the output at one tone."""
    (source,) = twotone.phasors(time_in, value_in, [frequency], start, length)
    (output,) = twotone.phasors(time_out, value_out, [frequency], start, length)
    if abs(source) == 0 or abs(output) == 0:
        raise PowerError("the source or the output tone has zero amplitude")
    return 20 * math.log10(abs(2 * output / source))


def _rising(pins):
    pins = np.asarray(pins, dtype=float)
    if pins.ndim != 1 or len(pins) < 2:
        raise PowerError(f"{pins.size} input powers, at least two are needed")
    if not np.all(np.isfinite(pins)) or np.any(np.diff(pins) <= 0):
        raise PowerError(f"input powers {pins.tolist()} are not finite and rising")
    return pins


def slopes(pins, levels):
    """dB of level per dB of input power between each pair of neighbouring points."""
    pins = _rising(pins)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != pins.shape or not np.all(np.isfinite(levels)):
        raise PowerError(f"{levels.size} levels for {pins.size} input powers, or a level is not finite")
    return np.diff(levels) / np.diff(pins)


def compression_point(pins, gains, drop_db=COMPRESSION_DB):
    """Input power where the gain first falls drop_db below the gain at the lowest power.

    The crossing is interpolated linearly in dB between the two points around it. A sweep
    whose gain never falls that far has no compression point and fails.
    """
    pins = _rising(pins)
    gains = np.asarray(gains, dtype=float)
    if gains.shape != pins.shape or not np.all(np.isfinite(gains)):
        raise PowerError(f"{gains.size} gains for {pins.size} input powers, or a gain is not finite")
    target = gains[0] - drop_db
    below = np.flatnonzero(gains <= target)
    if not below.size:
        raise PowerError(f"the gain falls by at most {gains[0] - gains.min():.2f} dB up to {pins[-1]:g} dBm, "
                         f"not by {drop_db:g} dB")
    index = int(below[0])
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(pins[index - 1] + fraction * (pins[index] - pins[index - 1]))


def one_tone_deck(header, code, step, pin_dbm, name):
    two_tone = transistor.deck_text(header, code, step, name)
    head = two_tone.split("\n* Mixer gate load")[0]
    if head == two_tone:
        raise RuntimeError("the two-tone deck has no load section to replace")
    return head + ONE_TONE_BODY.format(amplitude=f"{emf_amplitude(pin_dbm):.6g}", frequency=f"{TONE:g}",
                                       step=step, stop=STOP, name=name)


def corner_code(text, corner):
    """The code of one corner from 'N' or from 'tt:N,ss_hot:M,...'."""
    if ":" not in text:
        return code_value(text)
    codes = {}
    for item in text.split(","):
        name, _, value = item.partition(":")
        if not name or name in codes:
            raise ValueError(f"codes {text!r}: corner {name!r} is empty or comes twice")
        codes[name] = value
    if corner not in codes:
        raise ValueError(f"codes {text!r} give no code for corner {corner}")
    return code_value(codes[corner])


def pin_value(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"input power {text!r} is not a number") from None
    if not -60 <= value <= 10:
        raise ValueError(f"input power {value:g} dBm is outside -60 to 10 dBm")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tones")
    parser.add_argument("--tones", type=int, choices=(1, 2), required=True)
    parser.add_argument("--code", required=True, help="code to hold, or corner:code pairs with commas between")
    parser.add_argument("--pin", default=str(twotone.PIN_DBM), help="available power of each tone in dBm")
    parser.add_argument("--step", choices=sorted(STEPS), default="fine")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        code = corner_code(args.code, corner)
        pin_dbm = pin_value(args.pin)
    except ValueError as error:
        parser.error(str(error))

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    write_spiceinit(folder)
    step = STEPS[args.step]
    name = f"tones{args.tones}_code{code}"
    log(f"{args.tones} tone(s) of {pin_dbm:g} dBm at held code {code} on {corner}, step {step}, "
        f"{os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C")

    # Two tones at 2.43 and 2.47 GHz
    if args.tones == 2:
        path = transistor.run_deck(folder, name, transistor.deck_text(header, code, step, name, pin_dbm))
        measurement = twotone.measure_file(path, "src", "rfout", list(transistor.PROBES), pin_dbm=pin_dbm)
        log(f"IIP3 {measurement.iip3_dbm:.2f} dBm, IM3 {measurement.im3_low_dbc:.1f} dBc")
        for figure_name in ("iip3_low_dbm", "iip3_high_dbm", "p_fund_low_db", "p_fund_high_db", "p_im3_low_db",
                            "p_im3_high_db"):
            print(f"{figure_name} = {getattr(measurement, figure_name):.4f}")

    # One tone at 2.45 GHz, over the whole window and its last 40 ns
    else:
        path = transistor.run_deck(folder, name, one_tone_deck(header, code, step, pin_dbm, name))
        waves = twotone.read_wrdata(path, ["src", "rfout"])
        gain = gain_db(*waves["src"], *waves["rfout"])
        late = gain_db(*waves["src"], *waves["rfout"], start=LATE_WINDOW[0], length=LATE_WINDOW[1])
        log(f"gain {gain:.3f} dB, {late:.3f} dB in the last 40 ns")
        print(f"gain_db = {gain:.4f}")
        print(f"gain_late_db = {late:.4f}")
    print(f"held_code = {code}")
    print(f"pin_dbm = {pin_dbm:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
