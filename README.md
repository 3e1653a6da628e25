# 2.45 GHz sweet-spot LNA

This is a low-noise amplifier hard macro for a 2.45 GHz low-power receiver on IHP
SG13G2. It is an inductively degenerated cascode with a common-source output stage
that drives a mixer gate. Its input device is biased by a replica mirror whose current
comes from a 5-bit DAC. You trim the DAC code once in production, at 27 C and 1.2 V,
onto the intermodulation sweet spot: the code where the in-phase third-order
coefficient G3 of the whole amplifier crosses zero. The trim script finds that code
from the complex IM3 at three codes.

```
 rfin ─ Cdc ─ Lg 8.7n ─┬─ rfg ─┐                          ┌─ Ld 1.2n ─ vdd
        (Q 15)         │       │   lna_core               │   (Q 10)
            lna_bias   Cex     └─ M1 ─ casc ─ M2 ─ rfd ───┴─ lna_out ─ rfout ─► 150 fF ∥ 5 kΩ
     (Cdc, Cex, Rf, Cf, │      ┌─ rfs                          ▲
      Rg, pull-down)    └──────┤                                │ vbo (follows the code)
                               └─ Ls 0.9n (Q 10) ─ vss          │
            Rg ◄─ Rf·Cf ◄─ vb ◄─ replica Mr (1/8 of M1)  ◄─ lna_dac ◄─ iref 20 µA
 en, trim[4:0] ─► lna_ctrl (kit standard cells) ─► dac_bn[4:0], pd, pdb
```

## Results

Every figure below comes from the transistors with the schematic core and estimated
wire loads (no layout exists yet). All come from `signoff run signoff/lna.toml`, run by
`make check` on a clean clone. Gain, noise figure and S11 are the worst of codes 0, 16
and 31. IIP3 is measured at the code that the trim returns at each corner's process
with 1.2 V and 27 C, and then at the corner's supply.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain from the matched input voltage (dB) | at least 10 | 13.94 | 11.77 | 13.98 |
| Noise figure (dB) | at most 4.5 | 3.84 | 5.01 (open) | 3.11 |
| S11, 2.40 to 2.50 GHz (dB) | at most -8 | -17.5 | -15.6 | -12.3 |
| IIP3 after trim (dBm) | at least -3 tt, -5 corners | -1.13 | 0.24 | -0.72 |
| Trim code | | 12 | 3 | 18 |
| Supply power at code 31 (mW) | at most 10, tt | 8.08 | | |
| Function, gain in a transient at code 14 (dB) | at least 10 | 17.0 | 14.7 | 17.2 |
| Smallest mu, 0.1 to 10 GHz | at least 1 | 1.025 | 1.032 | 1.019 |
| Start-up (us) | at most 10 | 1.53 | 1.81 | 1.27 |
| Noise figure, stretch (dB) | at most 3, tt | 3.84 (missed) | | |
| IIP3 after trim, stretch (dBm) | at least +3, tt | -1.13 (missed) | | |

The gain to rfd is 13.4 dB at tt (ac bench, worst code). The rows that the model, the
control logic's RTL and flow, and the drawn core will judge are not built yet. They
stand in signoff/pending with every other open item, and CI prints that list.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input from a 50 Ohm source, DC blocked inside the macro |
| rfout | output | To the mixer gate, DC blocked inside the macro |
| vdd, vss | supply | 1.2 V, from 1.08 to 1.32 V |
| iref | input | 20 uA reference current, sunk by the macro |
| en | input | High turns the macro on; low leaves only leakage |
| trim[4:0] | input | Static bias code, binary, 0 to 31 |

## Trimming the bias

Run a two-tone test at 2.43 and 2.47 GHz at codes 2, 15 and 28, at 27 C and 1.2 V, and
give `python -m lna.trim FILE` the output phasors of the 2f1-f2 product and of the f1
fundamental with the input tone phasors. It forms the signed in-phase G3 at each code,
fits a parabola through the three points and prints the rounded zero crossing as
`trim_code`, clipped to 0..31 and flagged when clipped. A G3 that rises with code is
reported as a sign error. Hold the code over supply and temperature.

The DAC gives the input replica 3.9 uA x (64 + code) and the output replica's branch
5.36 uA x (34 + code), so a step is 1.6 to 1.3% of the input replica's current and
2.9 to 1.5% of the output branch's. The whole circuit's null follows the output device's
current far more than M1's, and the output floor places the nulls of the ss, tt and ff
processes near codes 7, 18 and 23, with at least 4 sigma of mismatch spread free on
each side (see Bias currents, Trim range and mismatch).

## Running

You need the `signoff` command, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and
Python 3 with venv. `signoff` is the project's sign-off: its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in signoff/pending.

Run the macro's main benches at the typical corner and print their table:

    make

Run the tests and the sign-off:

    make check

Both create the Python environment in `.venv` on first use. `make dac` and `make
out-g3` run the DAC's current bench and the output device's third-order null sweep at
the three corners.

## Files

| Folder | Contents |
|---|---|
| ip/ | Block subcircuits and the top level `lna` |
| benches/ | ngspice decks and the two-tone bench command |
| lna/ | Trim, two-tone measurement and S-parameter stability |
| signoff/ | Sign-off configuration, the copied limits and the pending list |
| tests/ | pytest cases and planted faults (tests/faults/) |
| doc/ | Design review, design failures, bias and output-stage notes |
