"""Output bias loop: loop gain and phase margin in the macro."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lna import loop
from lna.decks import log, strip_includes, subckt_span, write_spiceinit
from lna.transistor import run_deck

ROOT = Path(__file__).resolve().parent.parent

# The loop runs from the output through the PMOS gate feed back to the output. The probe
# opens it between the output and the feed resistor, where the feed's 50 kOhm and the gate's
# capacitance look far larger than the output node.
FEED = re.compile(r"^(Xrdc\s+)out(\s+gate_p\s)", flags=re.M | re.I)

BODY = """
* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k

* Enable through 1 kOhm
Ven en_s 0 {vdd}
Ren en_s en 1k

* 50 Ohm source with no signal
Rsrc rfin 0 50

.control
option method=gear reltol=1e-4
op
ac dec 20 1k 3g
wrdata loop.txt v(xdut.xout.out) v(xdut.xout.loop_feed)
.endc
.end
"""


def probed_netlist(text):
    """The netlist with a 0 V source in series between lna_out's output and its gate feed."""
    match = subckt_span(text, "lna_out")
    body, count = FEED.subn(r"\1loop_feed\2", match.group(0))
    if count != 1:
        raise RuntimeError(f"lna_out has {count} feed resistors Xrdc from out to gate_p, not one")
    body = body.replace("\n.ends", "\nVloop loop_feed out dc 0 ac 1\n.ends", 1)
    return text[:match.start()] + body + text[match.end():]


def read_loop(path):
    """Frequency and the two injection voltages from wrdata's columns."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise RuntimeError(f"{path}: expected six columns, found shape {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = probed_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    write_spiceinit(folder)

    # Assemble the macro with the probe, as the benches' fixture drives it
    top = strip_includes((ROOT / "ip" / "lna.spice").read_text())
    fixture = strip_includes((ROOT / "benches" / "fixture.spice").read_text())
    log("ac of the output bias loop, 1 kHz to 3 GHz")
    path = run_deck(folder, "loop", "\n".join(["LNA output bias loop", header, cells, top, fixture, BODY]))

    frequency, v_drive, v_load = read_loop(path)
    figures = loop.margins(frequency, loop.injected_loop_gain(v_drive, v_load))
    print(f"dc_loop_gain_db = {figures['gain_db']:.4f}")
    print(f"dc_loop_unity_mhz = {figures['unity_hz'] / 1e6:.4f}")
    print(f"dc_loop_pm_deg = {figures['phase_margin_deg']:.4f}")
    print(f"dc_loop_crossings = {figures['crossings']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
