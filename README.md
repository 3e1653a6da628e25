# 2.45 GHz sweet-spot LNA

This is a low-noise amplifier hard macro for a 2.45 GHz low-power receiver on IHP
SG13G2. It is an inductively degenerated cascode followed by a complementary
common-source output pair that drives a mixer gate. Its input device is biased by a
replica mirror whose current comes from a 5-bit DAC. You trim the DAC code once in
production, at 27 C and 1.2 V, onto the intermodulation sweet spot: the code where the
in-phase third-order coefficient G3 of the whole amplifier crosses zero. The trim script
finds that code from the complex IM3 at three codes.

This is the second version. Its output stage, an NMOS and a PMOS that share one current,
cancels its own even-order products and is biased apart from the code, and the DAC's
input branch is wide enough for M1's own null at every process. The pair still places
the whole circuit's null and sets the trimmed IIP3, so the trim does not yet find M1's
sweet spot: see Results and signoff/pending.

```
 rfin ─ Cdc ─ Lg 9.4n ─┬─ rfg ─┐                          ┌─ Ld 1.2n ─ vdd
        (Q 15)         │       │   lna_core               │   (Q 10)
            lna_bias   Cex     └─ M1 ─ casc ─ M2 ─ rfd ───┴─ lna_out ─ rfout ─► 150 fF ∥ 5 kΩ
     (Cdc, Cex, Rf, Cf, │      ┌─ rfs                      NMOS/PMOS pair, gain 1.7
      Rg, pull-down)    └──────┤                                ▲ vbn, vbp: 91 µA each,
                               └─ Ls 0.9n (Q 10) ─ vss          │ apart from the code
            Rg ◄─ Rf·Cf ◄─ vb ◄─ replica Mr (1/8 of M1)  ◄─ lna_dac ◄─ iref 20 µA
                                  6.5 µA × (36 + code) ──────┘
 en, trim[4:0] ─► lna_ctrl (kit standard cells) ─► dac_bn[4:0], pd, pdb
```

M1 is drawn as four PCells of four fingers. In lna_out the pair is two NMOS PCells of
10 fingers (40 um) and ten PMOS PCells of 10 fingers (200 um) with their drains joined,
both gates AC-coupled from rfd, an rppd drain load that holds the stage's gain at 1.7,
and one replica for each device, fed from the DAC's fixed source (vbn) and sink (vbp)
(doc/lna_out.md). Every RF device has the kit's RF model (rfmode=1), the replicas
included. The rfs lead carries a 0.07 nH wire inductance (Xlws) in series with Ls, and
every net between the blocks carries the wire load of its length in the floorplan
(doc/floorplan.md).

## Results

The figures come from CI's `signoff run signoff/lna.toml` (`make check` in .ci/run), on
the drawn core extracted (capacitance only, the fingers of each drawn PCell merged into
one instance) and the other blocks as transistors. Its verdict is SIGNOFF OPEN: every row
of the specification but the stretch IIP3 is met at the corners that it names, and the
project's rows that are missed stand in signoff/pending with their three recorded
attempts and best figures (doc/failures.md).
Gain, noise figure and S11 are the worst of codes 0, 16 and 31. IIP3 is measured by
transistor two-tones at −40 and −30 dBm a tone at the code that the trim returns from the
model's IM3 at the corner's process with 1.2 V and 27 C, and then at the corner's supply,
and the row takes the worse power.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain from the matched input voltage (dB) | at least 10 | 18.07 | 14.70 | 20.47 |
| Noise figure (dB) | at most 4.5 | 2.75 | 3.99 | 2.00 |
| S11, 2.40 to 2.50 GHz (dB) | at most -8 | -19.5 | -12.9 | -13.3 |
| IIP3 after trim, worse of −40 and −30 dBm (dBm) | at least -3 tt, -5 corners | -1.10 | +1.52 | -2.77 |
| Trim code | | 21 | 0 (clipped) | 31 (clipped) |
| Supply power at code 31 (mW) | at most 10, tt | 5.90 | | |
| Function, gain in a transient at code 14 (dB) | at least 10 | 19.1 | 15.7 | 21.5 |
| Smallest mu, 0.1 to 10 GHz | at least 1 | 1.037 | 1.041 | 1.034 |
| Start-up (us) | at most 10 | 1.88 | 2.24 | 1.56 |
| Noise figure, stretch (dB) | at most 3, tt | 2.75 (met) | | |
| IIP3 after trim, stretch (dBm) | at least +3, tt | -1.10 (missed) | | |

The model's rows run at tt in the same run, the mismatch rows on 20 fixed-seed samples
(see Model). They take the operating points and transfer impedances from the same
netlists.

| Row | Limit | Figure |
|---|---|---|
| Model IIP3 after trim on the nominal sample, 27 C (dBm), iip3_model_typ | at least -5 | -0.86 |
| Model IIP3 after trim over 20 samples, 27 C (dBm) | at least -5 | -1.67 worst |
| Model IIP3 with the 27 C code held at -40 and 85 C (dBm) | at least -8 | -2.73 worst |
| Model against transistors at code 0 (dB) | at most 2 | 0.20 |
| Model against transistors at code 31 (dB) | at most 2 | 0.26 |
| Model against transistors at the trimmed code (dB), model_trimmed_code | at most 2 | 1.12 |
| Model trim on the nominal sample finds a falling G3 zero, trim_found | at most 0 | 0 |

The project adds rows of its own in the same run (bias_tracking in the same CI's
`signoff run signoff/lna_core.toml`, on the extracted core alone). The budgets are the
second version's (doc/design_review.rst), tighter than the specification's rows.

| Row | What | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| missing_noise | Noise sources that the device models leave out | at most 0 | 0 | 0 | 0 | met |
| power_down | Isolation 200 ns after en falls (dB) | at least 30 | 66.8 | 65.7 | 69.7 | met |
| bias_tracking | M1's current at code 31 over code 0 against (K + 31)/K (%) | -10 to 10 | -2.55 | -1.10 | -4.81 | met |
| model_rfd | Model IIP3 to rfd against the transistors' at the trimmed code (dB) | at most 2 | 0.49 | | | met |
| nf_budget_typ, nf_budget | Noise figure (dB) | at most 2.8 tt, 4.2 | 2.75 | 3.99 | 2.00 | met |
| s11_budget | S11 (dB) | at most -10 | -19.5 | -12.9 | -13.3 | met |
| gain_budget | Gain (dB) | at least 12 | 18.07 | 14.70 | 20.47 | met |
| power_budget | Power at code 31 (mW) | at most 9.5 | 5.90 | | | met |
| iip3_budget | IIP3 after trim, worse power (dBm) | at least 0 | -1.10 | +1.52 | -2.77 | pending |
| trim_inside | The trim clips (1) or finds its zero (0) | at most 0 | 0 | 1 | 1 | pending |
| output_cost | Model IIP3 with the pair held linear, less the whole (dB) | at most 1 | 8.74 | 11.75 | 12.38 | pending |
| null_follows_m1 | Trim's zero shift for 5% more M1 current over that for 5% more pair current | at least 2 | 0.26 | | | pending |
| trim_authority | Model G3 swing over codes 0 to 31 over its largest in-phase error at the fit codes | at least 5 | 2.36 | | | pending |
| rfd_shunt | Parallel resistance of the pair alone on rfd (Ohm) | at least 1000 | 489 | 498 | 477 | pending |

The control logic's rows are met too (see Control logic): no failure and no unknown
output in Icarus on the RTL, the flow's netlist and the SPICE netlist's cells, and the
routed logic has 4.70 ns of setup slack, 4.26 ns of hold slack and no route violation.

`signoff sim` and `signoff run` print each transistor row as "met on the schematic",
because the configuration of kind models labels every value so and the other four
blocks stay schematics. The line "Schematic of lna_bias, lna_out, lna_coil, lna_ctrl"
that follows the rows shows that lna_core is simulated from its `extracted` netlist,
build/extracted/lna_core.merged.spice.

Row missing_noise counts the noise sources that the device models leave out. The noise
bench writes ngspice's expanded listing of the simulated netlist, and lna/noise.py
counts every RF transistor without non-zero gate, bulk and well resistance noise, and
every resistor of the macro without thermal noise. A transistor is an RF transistor
when a terminal is on rfg, rfs, casc, rfd or the output stage's gates or drain, whatever
its rfmode. The noise bench finds 18 RF transistors and 18 macro resistors, and none
lacks a source.

### Gain split

| Figure (ac bench, worst code) | tt | ss_hot | ff_cold |
|---|---|---|---|
| A_rfd, gain from the matched input to rfd (dB) | 13.41 | 10.39 | 15.47 |
| Output stage's gain, rfout over rfd (dB) | 4.65 | 4.30 | 5.00 |
| Pair current at codes 0 to 31, startup bench (mA) | 0.941 | 0.883 | 0.996 |

At the trimmed code at tt the model puts A_rfd at 15.32 dB and the stage's own IIP3 at
rfd at +14.03 dBm (−1.29 dBm referred to the input, every other device held linear),
against −0.86 dBm for the whole (trim bench, same run).

### Noise

The noise figure is worst at ss_hot and code 0, where F-1 is 1.506. Of that, the noise
bench of the same run gives each block's share:

| Source | Share of F-1 at ss_hot, code 0 |
|---|---|
| lna_out | 0.653 (PMOS 0.271, NMOS 0.163, drain load Rd 0.123, rfd shunt Rp 0.079, the rest 0.017) |
| lna_core | 0.327 (M1's four PCells 0.296, M2 0.031) |
| Lg | 0.240 |
| Ld | 0.235 |
| lna_bias | 0.027 |
| Ls | 0.024 |
| rfs wire inductance | 0.002 |

### Linearity

The transistor two-tone at the trimmed code runs at −40 and −30 dBm a tone and reads
its products through a Hann window, and the IIP3 rows take the worse power (twotone
bench, same run). The upper product, 2f2−f1, is the worse at every corner.

| Corner | Code | IIP3 at −40 dBm (dBm) | IIP3 at −30 dBm (dBm) | IM3 slope | IIP3, worse power (dBm) | IIP3 to rfd, worse power (dBm) |
|---|---|---|---|---|---|---|
| tt | 21 | −0.40 | −1.10 | 3.14 | −1.10 | +5.79 |
| ss_hot | 0 (clipped) | +1.93 | +1.52 | 3.08 | +1.52 | +6.57 |
| ff_cold | 31 (clipped) | −2.57 | −2.77 | 3.04 | −2.77 | +4.88 |

The pair's quadrature IM3, which the trim cannot null, sets the IIP3, and the pair
places the whole circuit's in-phase null, which moves about 30 codes from ss to ff at a
fixed pair current, so the trim clips at ss_hot and ff_cold (doc/failures.md, "Trim
clips at ss_hot and ff_cold"). With the pair held linear the model's IIP3 at the
trimmed code rises from −0.86 to +7.88 dBm at tt.

The datasheet (doc/datasheet.md, `make datasheet`) gives IIP3 against input power from
−40 to −20 dBm a tone at every corner at its own trim code, the input 1 dB compression
point (−17.7, −12.5 and −23.0 dBm at tt, ss_hot and ff_cold, coarse at tt and ff_cold,
see doc/datasheet.md), gain, NF and S11 against frequency and IIP3 against code. The trim
spread (doc/trim_spread.md) and the crossings (doc/crossings.md) are the second
version's runs too. Every crossing meets the specification's rows, and the pair carries
0.847 to 0.996 mA with a stage gain of 3.08 to 6.23 dB over the corners and crossings.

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

Run a two-tone test at 2.43 and 2.47 GHz at codes 1, 15 and 29, at 27 C and 1.2 V, at
−30 dBm a tone, and give `python -m lna.trim FILE` the output phasors of the 2f1-f2
product and of the f1 fundamental with the input tone phasors. It forms the signed
in-phase G3 at each code, fits a parabola through the three points and prints the
rounded zero crossing as `trim_code`. Where G3 has one sign at all three codes the null
lies beyond them, so the script prints code 31 for a positive G3 (expansion) or code 0
for a negative G3 (compression) with `trim_clipped = 1` and `trim_fallback = 1`, and its
zero and slope are those of the straight line through codes 1 and 29. A G3 that rises
through zero is reported as a sign error. Hold the code over supply and temperature.

In sign-off the three IM3 values come from the model (see Model), so the twotone bench
runs transistor two-tones only at the returned code. The model's trim lands on code 21
at tt and clips to code 0 at ss_hot and to code 31 at ff_cold (trim bench of CI's run).

The DAC gives the input replica 6.5 uA x (36 + code), a span of 67/36 = 1.86:1, so a
step is 2.8% of the replica's current at code 0 and 1.5% at code 31. M1 carries about
eight times the replica's current, 1.87 to 3.33 mA from code 0 to 31 at tt (startup
bench). The output pair's replicas get 91 uA each from fixed branches, apart from the
code. The fit codes bracket M1's own null at ss, tt and ff with 3 sigma of the replica's
mismatch (doc/bias.md), but the whole circuit's null follows the pair.

On the 20 mismatch samples at tt in the same run the model's trim gave codes 5 to 31,
with a mean of 14.75 and a sigma of 7.66, and one sample clipped at 31, because the
pair's replica mismatch moves the null too. `make trim-spread` runs the same model trim
on 20 samples at each of tt, ss and ff (doc/trim_spread.md). At ss 16 samples clip to
code 0, and at ff 15 clip to code 31 and 3 find no falling zero, so the DAC's range does
not hold the whole circuit's null over process (doc/bias.md, Mismatch).

## Model

lna/model.py forms the cascade's third-order Volterra IM3 by the method of nonlinear
currents, at rfout and at rfd. It fits the cubic Taylor expansion of Ids(vg, vd, vs),
cross terms included, of M1, the cascode and each device of the pair to DC sweeps of
nominal copies at each device's operating point in the whole circuit, and the cubic
expansion of each signal gate's charge to the copies' capacitances from a low-frequency
`.ac`. It drives the expansions with the voltages at the internal gate and bulk nodes of
the kit's RF model, behind its gate resistance and substrate network, and takes the
transfer impedances at the tones, their harmonics and their beat from `.ac` of the whole
circuit. lna/sample.py holds the device list, with the output stage as one table, and
runs each mismatch sample in one ngspice session. The trim bench also prints each
device's IIP3 alone, the whole IIP3 with each device held linear, the cost of the output
stage, A_rfd, the stage's gain and its IIP3 at rfd and, on the nominal sample, the trim's
shift for 5% more current in M1 and in the pair.

At tt and the trimmed code 21 the model is within 0.20 and 0.26 dB of the transistor
two-tones at codes 0 and 31, 1.12 dB at the trimmed code and 0.49 dB at rfd (agreement
bench of CI's run). It puts M1 alone at +4.17 dBm, the cascode alone at −0.53 dBm, the
pair's NMOS and PMOS alone at −2.88 and −9.00 dBm, and the whole with the pair held
linear at +7.88 dBm, against −0.86 dBm for the whole; 5% more current moves the trim's
zero by −3.07 codes in M1 and −11.94 codes in the pair (trim bench, same run). Its
in-phase G3 swings by only 2.36 times its largest error at the fit codes, because the
transistors' products at −30 dBm carry a fifth-order part that a third-order model
cannot follow (doc/failures.md, "Trim authority at -30 dBm"). doc/model.md gives the
runs, the equations, the cause found for the first release's offset at the trimmed code
and what the model leaves out. `make model-check` compares the model with transistor
two-tones at the model's trimmed code on four mismatch samples of two draws and at −40
and 85 C with the 27 C code held. Every case is within 2 dB at rfout on both products,
the largest difference 1.86 dB on 2f1−f2 (sample 1, code 23), and within 1.88 dB at rfd
(doc/model.md, "Model check on mismatch samples and held temperatures").

Noise shares (lna/noise.py) come from `.noise`, and S-parameters (lna/sparam.py) from
`.sp` through scikit-rf, which writes a Touchstone file of each code.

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

The table gives each row that these benches feed with its status at tt. Beneath it, make
repeats signoff's own line for every missed row. A missed row does not stop make, which ends with status 0 once the
benches have run, because `signoff sim` is not a sign-off and `make check` judges the
rows. make fails when a bench gave no value (a simulation error, a missing tool or a
crash, which signoff reports as "not measured"), when signoff wrote no table, or when it
ended with a status other than 0 or 1. signoff's whole output is kept in
build/tt/signoff.log.

Run the tests and the sign-off of both configurations (signoff/lna.toml for the
macro, signoff/lna_core.toml for the drawn core's DRC, LVS and extraction):

    make check

Both create the Python environment in `.venv` on first use, draw the core into
build/layout/lna_core.gds with `make layout` and, with `make extracted`, extract it and
merge the fingers of each drawn PCell into build/extracted/lna_core.merged.spice, the
core netlist that signoff/lna.toml simulates (see doc/layout.md). The two-tone bench runs about 6 minutes
a corner on the extracted core on a machine of 8 cores.

Longer runs are make targets whose results are committed beside the command:

| Target | What it runs | Record |
|---|---|---|
| `make trim-spread` | The model's trim and its IIP3 at the returned code on 20 mismatch samples and the nominal sample at each of tt, ss and ff, 1.2 V and 27 C, on the extracted core | doc/trim_spread.md |
| `make crossings` | Each block's shortest bench, with the output pair's current and gain, at slow and cold, fast and hot at 1.08 V, and passives against transistors | doc/crossings.md |
| `make dac`, `make out-stage` | The DAC's currents, and the output pair's current, gain and shunt on rfd, at the three corners | doc/bias.md, doc/lna_out.md |
| `make layout-png` | The picture of the drawn core | doc/lna_core_layout.png |
| `make datasheet` | The row benches at the three corners, gain, NF and S11 against frequency at the three corners, IIP3 against code from transistors and model, the untrimmed IIP3 at the held tt code, and IIP3 and gain against input power at each corner's own trim code, with the plots | doc/datasheet.md, doc/datasheet/ |
| `make logic`, `make flow` | The control logic's Icarus benches and its OpenROAD flow | doc/logic.md |
| `make model-check` | The model against transistor two-tones at the trimmed code on two mismatch samples of two draws, and on the nominal sample at −40 and 85 C with the 27 C code held, on the extracted core | doc/model.md |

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
