# 2.45 GHz sweet-spot LNA

This is a low-noise amplifier hard macro for a 2.45 GHz low-power receiver on IHP
SG13G2. It is an inductively degenerated cascode with a common-source output stage
that drives a mixer gate. Its input device is biased by a replica mirror whose current
comes from a 5-bit DAC. You trim the DAC code once in production, at 27 C and 1.2 V,
onto the intermodulation sweet spot: the code where the in-phase third-order
coefficient G3 of the whole amplifier crosses zero. The trim script finds that code
from the complex IM3 at three codes.

```
 rfin ─ Cdc ─ Lg 9.4n ─┬─ rfg ─┐                          ┌─ Ld 1.2n ─ vdd
        (Q 15)         │       │   lna_core               │   (Q 10)
            lna_bias   Cex     └─ M1 ─ casc ─ M2 ─ rfd ───┴─ lna_out ─ rfout ─► 150 fF ∥ 5 kΩ
     (Cdc, Cex, Rf, Cf, │      ┌─ rfs                          ▲
      Rg, pull-down)    └──────┤                                │ vbo (follows the code)
                               └─ Ls 0.9n (Q 10) ─ vss          │
            Rg ◄─ Rf·Cf ◄─ vb ◄─ replica Mr (1/8 of M1)  ◄─ lna_dac ◄─ iref 20 µA
 en, trim[4:0] ─► lna_ctrl (kit standard cells) ─► dac_bn[4:0], pd, pdb
```

M1 is drawn as four PCells of four fingers, and the output device in lna_out is four
PCells of 15 fingers (Xmo0 to Xmo3). Every RF device has the kit's RF model
(rfmode=1), the replicas included. The rfs lead carries a 0.07 nH wire inductance
(Xlws) in series with Ls, and every net between the blocks carries the wire load of its
length in the floorplan (doc/floorplan.md).

## Results

Every row of the specification is met at the corners that it names, with the drawn
core extracted (capacitance only, the fingers of each drawn PCell merged into one
instance) and the other blocks as transistors. The figures come from the run of
`make datasheet-rows` behind doc/datasheet.md, which is

    signoff sim benches/datasheet.toml ac noise twotone trim agreement startup function stability logic flow -j 5 --out build/datasheet/rows

on the same benches and netlists that `make check` signs off. Gain, noise figure and
S11 are the worst of codes 0, 16 and 31. IIP3 is measured by a transistor two-tone at
the code that the trim returns from the model's IM3 at the corner's process with 1.2 V
and 27 C, and then at the corner's supply.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain from the matched input voltage (dB) | at least 10 | 16.01 | 12.96 | 16.46 |
| Noise figure (dB) | at most 4.5 | 2.75 | 3.81 | 2.13 |
| S11, 2.40 to 2.50 GHz (dB) | at most -8 | -20.1 | -13.3 | -14.1 |
| IIP3 after trim (dBm) | at least -3 tt, -5 corners | +0.30 | +1.51 | +0.69 |
| Trim code | | 18 | 7 | 24 |
| Supply power at code 31 (mW) | at most 10, tt | 8.90 | | |
| Function, gain in a transient at code 14 (dB) | at least 10 | 18.2 | 15.0 | 18.9 |
| Smallest mu, 0.1 to 10 GHz | at least 1 | 1.018 | 1.024 | 1.014 |
| Start-up (us) | at most 10 | 2.07 | 2.39 | 1.78 |
| Noise figure, stretch (dB) | at most 3, tt | 2.75 (met) | | |
| IIP3 after trim, stretch (dBm) | at least +3, tt | +0.30 (missed) | | |

The model's rows run at tt in the same run, the mismatch rows on 20 fixed-seed samples
(see Model). They take the operating points and transfer impedances from the same
netlists.

| Row | Limit | Figure |
|---|---|---|
| Model IIP3 after trim on the nominal sample, 27 C (dBm), iip3_model_typ | at least -5 | -1.53 |
| Model IIP3 after trim over 20 samples, 27 C (dBm) | at least -5 | -1.66 worst |
| Model IIP3 with the 27 C code held at -40 and 85 C (dBm) | at least -8 | -2.44 worst |
| Model against transistors at code 0 (dB) | at most 2 | 1.56 |
| Model against transistors at code 31 (dB) | at most 2 | 0.37 |
| Model against transistors at the trimmed code (dB), model_trimmed_code | at most 2 | 1.83 |
| Model trim on the nominal sample finds a falling G3 zero, trim_found | at most 0 | 0 |

The project adds rows of its own, met in the same run (bias_tracking in
`signoff sim signoff/lna_core.toml core_dc -j 5 --out build/datasheet/core`, on the
extracted core alone):

| Row | What | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| out_tracking | Output device current at code 31 over code 0 | at least 1.5 | 1.77 | | |
| missing_noise | Noise sources that the device models leave out | at most 0 | 0 | 0 | 0 |
| power_down | Isolation 200 ns after en falls (dB) | at least 30 | 78.6 | 77.2 | 80.8 |
| bias_tracking | M1's current at code 31 over code 0 against (K + 31)/K (%) | -10 to 10 | -1.68 | -0.71 | -3.15 |

The control logic's rows are met too (see Control logic): no failure and no unknown
output in Icarus on the RTL, the flow's netlist and the SPICE netlist's cells, and the
routed logic has 4.70 ns of setup slack, 4.26 ns of hold slack and no route violation.
The gain to rfd is 16.02, 13.08 and 16.45 dB at tt, ss_hot and ff_cold (ac bench, worst
code).

`signoff sim` and `signoff run` print each transistor row as "met on the schematic",
because the configuration of kind models labels every value so and the other four
blocks stay schematics. The line "Schematic of lna_bias, lna_out, lna_coil, lna_ctrl"
that follows the rows shows that lna_core is simulated from its `extracted` netlist,
build/extracted/lna_core.merged.spice.

Row missing_noise counts the noise sources that the device models leave out. The noise
bench writes ngspice's expanded listing of the simulated netlist, and lna/noise.py
counts every RF transistor without non-zero gate, bulk and well resistance noise, and
every resistor of the macro without thermal noise. A transistor is an RF transistor
when a terminal is on rfg, rfs, casc, rfd or the output stage's gate or drain, whatever
its rfmode. The noise bench finds 10 RF transistors and 16 macro resistors, and none
lacks a source.

The noise figure is worst at ss_hot and code 0, where F-1 is 1.407. Of that, the noise
bench of the same run gives each block's share:

| Source | Share of F-1 at ss_hot, code 0 |
|---|---|
| lna_out | 0.582 (Rl 0.195, Xmo0 to Xmo3 0.284, Rp 0.091) |
| lna_core | 0.314 (M1's four PCells 0.285) |
| Lg | 0.240 |
| Ld | 0.219 |
| lna_bias | 0.027 |
| Ls | 0.024 |
| rfs wire inductance | 0.002 |

The schematic core gives a higher noise figure, 3.27, 4.41 and 2.58 dB at tt, ss_hot
and ff_cold (`signoff sim signoff/lna.toml ac noise --corner tt,ss_hot,ff_cold
--schematic`), because its M1 is one PCell of 16 fingers, which carries the RF model's
gate offset once, while the layout draws four PCells of four (see Core layout). The
stretch IIP3 of +3 dBm is missed: at the trimmed code a quadrature IM3 sets the IIP3
(see Design failures, "Quadrature IM3 at the trimmed code", and the model's figures of
each device alone in Model).

doc/datasheet.md gives every row with its source, the untrimmed IIP3 beside the
trimmed one, and the plots. It also gives IIP3 against input power at tt with code 18
held. From -40 to -30 dBm a tone the IM3 slopes are 2.5 to 2.9, and the IIP3 at -40 dBm
is -0.36 dBm on the worse product against +0.30 dBm at -30 dBm. The input 1 dB
compression point is -13.5 dBm (`make datasheet-compression`, extracted core).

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

In sign-off the three IM3 values come from the model (see Model), so the twotone bench
runs transistor two-tones only at the returned code, at −40 and −30 dBm a tone. The
model's trim lands on codes 5, 15 and 20 at ss_hot, tt and ff_cold (`signoff sim
signoff/lna.toml trim --corner ss_hot --samples 0`, likewise at tt and ff_cold,
extracted core). The first release's model, which left out the gate charge and took
each device's gate and bulk at its terminals, trimmed two to four codes higher.

The DAC gives the input replica 3.9 uA x (64 + code) and the output replica's branch
5.36 uA x (34 + code). A step of 3.9 uA is therefore 1.56% of the input replica's
current at code 0 and 1.05% at code 31, and a step is 2.9 to 1.5% of the output
branch's. The whole circuit's null follows the output device's current far more than
M1's, so the output floor places the nulls in the code range.

On 20 mismatch samples at each process the model's trim on the drawn core gives codes
with a mean of 7.25, 17.80 and 23.95 and a sigma of 1.65, 2.17 and 2.16 at ss, tt and
ff, so 4.4 sigma stay free below the ss spread and 3.3 sigma above the ff spread, and
no sample clipped (`signoff sim signoff/lna.toml trim --corner ss_hot --samples 20`,
likewise at ff_cold, and the trim bench of `make datasheet-rows` at tt; see doc/bias.md).
`make trim-spread`, which trims from transistor two-tones on the schematic core, was not
rerun on this view, so doc/trim_spread.md still holds the schematic's spread.

## Model

lna/model.py forms the cascade's third-order Volterra IM3 by the method of nonlinear
currents, at rfout and at rfd. It fits the cubic Taylor expansion of Ids(vg, vd, vs),
cross terms included, of M1, the cascode and each output-stage device to DC sweeps of
nominal copies at each device's operating point in the whole circuit, and the cubic
expansion of each gate charge to the copies' capacitances from a low-frequency `.ac`.
It drives the expansions with the voltages at the internal gate and bulk nodes of the
kit's RF model, behind its gate resistance and substrate network, and takes the transfer
impedances at the tones, their harmonics and their beat from `.ac` of the whole circuit.
lna/sample.py holds the device list, with the output stage as one table, and runs each
mismatch sample in one ngspice session. The trim bench also prints each device's IIP3
alone, the whole IIP3 with each device held linear, the cost of the output stage and,
on the nominal sample, the trim's shift for 5% more current in M1 and in the output
stage.

On the first release's single output device, at tt the model trims at code 15, where
the transistors' in-phase null lies, and it is within 0.80 dB of the transistor
two-tones at code 0, 0.57 dB at code 31, 0.91 dB at rfout and 1.39 dB at rfd at the
trimmed code (agreement bench at tt, extracted core). There the output stage costs
10 dB of IIP3, and 5% more current moves the trim's zero by −0.09 codes in M1 and −2.64
codes in the output stage. With the complementary pair the model trims at code 21 at
tt, the pair costs 8.6 dB of IIP3, and 5% more current moves the trim's zero by −3.1
codes in M1 and −11.4 codes in the pair (trim bench at tt, extracted core). There the
model is within 0.24 dB of the transistor two-tones at codes 0 and 31, 1.06 dB at the
trimmed code and 0.49 dB at rfd, but its in-phase G3 swings by only 2.9 times its
largest error at the fit codes (agreement bench at tt, extracted core). The Volterra model document gives the runs, the equations, the cause
of the first release's offset at the trimmed code and what the model leaves out.

The transistor two-tone at the trimmed code runs at −40 and −30 dBm a tone and reads
its products through a Hann window, and the IIP3 rows take the worse power:

| Corner | Code | IIP3 at −40 dBm (dBm) | IIP3 at −30 dBm (dBm) | IM3 slope | IIP3, worse power (dBm) |
|---|---|---|---|---|---|
| tt | 15 | +0.62 | +0.82 | 2.96 | +0.62 |
| ss_hot | 5 | +2.76 | +4.25 | 2.70 | +2.76 |
| ff_cold | 20 | −0.14 | −0.36 | 3.05 | −0.36 |

These come from `signoff sim signoff/lna.toml twotone --corner tt`, likewise at ss_hot
and ff_cold (extracted core, first release's output device), and the rows iip3_typ and
iip3 are met at each corner. The results table above still holds the first release's
figures at −30 dBm. Noise shares
(lna/noise.py) come from `.noise`, and S-parameters (lna/sparam.py) from `.sp` through
scikit-rf, which writes a Touchstone file of each code.

## Control logic

rtl/lna_ctrl.sv gives dac_bn[i] = !(trim[i] & en), pd = !en and pdb = en, and
ip/lna_ctrl.spice builds the same function from kit cells. doc/logic.md describes the
Icarus testbench, which runs the RTL, the flow's netlist and the SPICE netlist's cells,
and the stock OpenROAD flow with its virtual clock.

## Running

You need the `signoff` command with Magic and netgen, ngspice 45, KLayout, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2
kit under `$PDK_ROOT` and Python 3 with venv. `signoff` is the project's
sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

Run the macro's main benches at the typical corner and print their table:

    make

Run the tests and the sign-off of both configurations (signoff/lna.toml for the
macro, signoff/lna_core.toml for the drawn core's DRC, LVS and extraction):

    make check

Both create the Python environment in `.venv` on first use, draw the core into
build/layout/lna_core.gds with `make layout` and, with `make extracted`, extract it and
merge the fingers of each drawn PCell into build/extracted/lna_core.merged.spice, the
core netlist that signoff/lna.toml simulates (see doc/layout.md). The two-tone bench runs about 10 minutes
a corner on the extracted core, so `make` takes about 15 minutes.

Longer runs are make targets whose results are committed beside the command:

| Target | What it runs | Record |
|---|---|---|
| `make trim-spread` | The trim and the IIP3 at the returned code on 20 mismatch samples at each of tt, ss and ff, 1.2 V and 27 C, on the schematic core | doc/trim_spread.md |
| `make crossings` | Each block's shortest bench at slow and cold, fast and hot at 1.08 V, and passives against transistors | doc/crossings.md |
| `make dac`, `make out-g3` | The DAC's currents and the output device's third-order null at the three corners | doc/bias.md, doc/lna_out.md |
| `make layout-png` | The picture of the drawn core | doc/lna_core_layout.png |
| `make datasheet` | The row benches at the three corners, gain, NF and S11 against frequency, IIP3 against code from transistors and model, the untrimmed IIP3 at the held tt code, and IIP3 and gain against input power at tt, with the plots | doc/datasheet.md, doc/datasheet/ |
| `make logic`, `make flow` | The control logic's Icarus benches and its OpenROAD flow | doc/logic.md |

## Files

| Folder | Contents |
|---|---|
| ip/ | Block subcircuits and the top level `lna` |
| layout/ | The klayout.db script that draws lna_core, its picture script and the finger merge of its extracted netlist |
| benches/ | ngspice decks, the two-tone, model trim, agreement and logic bench commands, and the spread and crossings runs |
| lna/ | Volterra model with its ngspice session and decks, trim, two-tone decks and measurement, noise shares and S-parameter stability |
| rtl/, flow/ | The control logic in SystemVerilog with its testbench, and its OpenROAD flow |
| signoff/ | Sign-off configurations, the copied limits and the pending list |
| tests/ | pytest cases, their inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | Design review, design failures, bias, output-stage and layout notes, records |
