# 2.45 GHz sweet-spot LNA

This is a low-noise amplifier hard macro for a 2.45 GHz low-power receiver on IHP
SG13G2. It is an inductively degenerated cascode followed by a transimpedance output
stage that drives a mixer gate. Its input device is biased by a replica mirror whose
current comes from a 5-bit DAC. You trim the DAC code once in production, at 27 C and
1.2 V, onto the intermodulation sweet spot: the code where the in-phase third-order
coefficient G3 of the whole amplifier crosses zero. The trim script finds that code from
the complex IM3 at three codes.

This is the third version. Its output stage is a complementary NMOS and PMOS pair with
shunt feedback Rfb from its output back to rfd, so rfd swings about 7.5 dB less than
with the open-loop pair of the second version, at nearly the same overall gain. The
products of the nonlinear loads on rfd fall with the square of that swing, the trim
now follows M1 rather than the output stage, and the DAC's fixed part is re-centred on
the whole circuit's null at every process.

```
 rfin ─ Cdc ─ Lg 9.4n ─┬─ rfg ─┐                          ┌─ Ld 1.8n ─ vdd
        (Q 15)         │       │   lna_core               │   (Q 10)
            lna_bias   Cex     └─ M1 ─ casc ─ M2 ─ rfd ───┼─ lna_out ─┬─ rfout ─► 150 fF ∥ 5 kΩ
     (Cdc, Cex, Rf, Cf, │      ┌─ rfs                      │  NMOS/PMOS │
      Rg, pull-down)    └──────┤                           └─ Cfb ─ Rfb ┘ about 500 Ω
                               └─ Ls 0.9n (Q 10) ─ vss        ▲ vbn: 91 µA, apart from the code;
            Rg ◄─ Rf·Cf ◄─ vb ◄─ replica Mr (1/8 of M1)  ◄─ lna_dac ◄─ iref 20 µA
                                  6.5 µA × (28 + code) ──────┘   the PMOS gate follows
                                                                 the output at DC
 en, trim[4:0] ─► lna_ctrl (kit standard cells) ─► dac_bn[4:0], pd, pdb
```

M1 is drawn as four PCells of four fingers. In lna_out the pair is five NMOS PCells of
10 fingers (100 um) and ten PMOS PCells of 25 fingers (500 um) with their drains joined
and both gates AC-coupled from rfd. The NMOS current is set by its replica from the
DAC's fixed branch vbn. The PMOS gate follows the output through 50 kOhm at DC, a slow
loop that holds the output at vdd less the PMOS's V_SG and carries the NMOS's current
through the PMOS (doc/lna_out.md). Every RF device has the kit's RF model (rfmode=1),
the replica included. The rfs lead carries a 0.07 nH wire inductance (Xlws) in series
with Ls, and every net between the blocks carries the wire load of its length in the
floorplan (doc/floorplan.md).

## Results

The figures come from CI's `signoff run signoff/lna.toml` (`make check` in .ci/run on a
clean clone of commit 00b0f44 with an empty HOME, 1254 s on 8 cores), on the drawn core
extracted (capacitance only, the fingers of each drawn PCell merged into one instance)
and the other blocks as transistors. Its verdict is SIGNOFF OPEN: every row of the
specification is met at the corners that it names, the stretch rows included, and one
project row, output_cost, is missed at ss_hot and stands in signoff/pending with its
three recorded attempts and best figure (doc/failures.md, "Output stage cost at
ss_hot"). signoff/lna_core.toml ends SIGNOFF PASS in the same run.

The drawn core has since gained a substrate tap column at each end of the DAC's
self-cascode array (doc/layout.md). CI on a clean clone of commit 5a8886f, which has
the columns (1291 s on 8 cores, the same verdicts), gives every figure of the three
tables below the same at the digits shown, but for the two model rows on mismatch
samples, which the model table takes from that run. Magic lists the extracted devices
in another order on the new layout, which is the likely reason why the fixed-seed
samples moved while the nominal figures did not. That cause has not been checked
further.
Gain, noise figure and S11 are the worst of codes 0, 16 and 31. IIP3 is measured by
transistor two-tones at −40 and −30 dBm a tone at the code that the trim returns from the
model's IM3 at the corner's process with 1.2 V and 27 C, and then at the corner's supply,
and the row takes the worse power.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain from the matched input voltage (dB) | at least 10 | 17.18 | 16.03 | 18.09 |
| Noise figure (dB) | at most 4.5 | 2.56 | 3.38 | 1.88 |
| S11, 2.40 to 2.50 GHz (dB) | at most -8 | -16.9 | -11.5 | -13.8 |
| IIP3 after trim, worse of −40 and −30 dBm (dBm) | at least -3 tt, -5 corners | +9.41 | +3.65 | +4.93 |
| Trim code | | 14 | 8 | 14 |
| Supply power at code 31 (mW) | at most 10, tt | 7.01 | | |
| Function, gain in a transient at code 14 (dB) | at least 10 | 18.6 | 17.5 | 19.4 |
| Smallest mu, 0.1 to 10 GHz | at least 1 | 1.050 | 1.062 | 1.038 |
| Start-up (us) | at most 10 | 1.84 | 2.20 | 1.53 |
| Noise figure, stretch (dB) | at most 3, tt | 2.56 (met) | | |
| IIP3 after trim, stretch (dBm) | at least +3, tt | +9.41 (met) | | |

The model's rows run at tt in the same run, the mismatch rows on 20 fixed-seed samples
(see Model). They take the operating points and transfer impedances from the same
netlists.

| Row | Limit | Figure |
|---|---|---|
| Model IIP3 after trim on the nominal sample, 27 C (dBm), iip3_model_typ | at least -5 | +9.01 |
| Model IIP3 after trim over 20 samples, 27 C (dBm), CI on 5a8886f | at least -5 | +8.55 worst |
| Model IIP3 with the 27 C code held at -40 and 85 C (dBm), CI on 5a8886f | at least -8 | +6.88 worst |
| Model against transistors at code 0 (dB) | at most 2 | 0.08 |
| Model against transistors at code 31 (dB) | at most 2 | 0.47 |
| Model against transistors at the trimmed code (dB), model_trimmed_code | at most 2 | 1.61 |
| Model trim on the nominal sample finds a falling G3 zero, trim_found | at most 0 | 0 |

The project adds rows of its own in the same run (bias_tracking in the same CI's
`signoff run signoff/lna_core.toml`, on the extracted core alone). The budgets are the
third version's (doc/design_review.rst), tighter than the specification's rows.

| Row | What | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| missing_noise | Noise sources that the device models leave out | at most 0 | 0 | 0 | 0 | met |
| power_down | Isolation 200 ns after en falls (dB) | at least 30 | 56.1 | 58.1 | 55.1 | met |
| rf_step | Output envelope's overshoot after a tone steps on (%) | at most 5 | 1.55 | 3.58 | 0.73 | met |
| dc_loop_margin | Phase margin of the output stage's DC bias loop (deg) | at least 45 | 91.3 | 91.9 | 90.8 | met |
| bias_tracking | M1's current at code 31 over code 0 against (K + 31)/K (%) | -10 to 10 | -3.95 | -1.52 | -6.52 | met |
| model_rfd | Model IIP3 to rfd against the transistors' at the trimmed code (dB) | at most 2 | 0.82 | | | met |
| trim_authority | Model G3 swing over codes 0 to 31 over its largest in-phase error at the fit codes | at least 5 | 26.6 | | | met |
| null_follows_m1 | Trim's zero shift for 5% more M1 current over that for 5% more output-stage current | at least 2 | 16.0 | | | met |
| output_cost | Model IIP3 with the output stage held linear, less the whole (dB) | at most 1 | -4.30 | 10.11 | -1.83 | pending |
| iip3_budget | IIP3 after trim, worse power (dBm) | at least 0 | +9.41 | +3.65 | +4.93 | met |
| trim_inside | The trim clips (1) or finds its zero (0) | at most 0 | 0 | 0 | 0 | met |
| nf_budget_typ, nf_budget | Noise figure (dB) | at most 2.8 tt, 4.2 | 2.56 | 3.38 | 1.88 | met |
| s11_budget | S11 (dB) | at most -10 | -16.9 | -11.5 | -13.8 | met |
| gain_budget | Gain (dB) | at least 12 | 17.18 | 16.03 | 18.09 | met |
| power_budget | Power at code 31 (mW) | at most 9.5 | 7.01 | | | met |

The control logic's rows are met too (see Control logic): no failure and no unknown
output in Icarus on the RTL, the flow's netlist and the SPICE netlist's cells, and the
routed logic has 4.70 ns of setup slack, 4.26 ns of hold slack and no route violation.
The run's eight planted faults are each caught.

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
its rfmode. The noise bench finds 21 RF transistors and 17 macro resistors, and none
lacks a source.

### Gain split

| Figure (ac bench, worst code) | tt | ss_hot | ff_cold |
|---|---|---|---|
| A_rfd, gain from the matched input to rfd (dB) | 5.90 | 5.45 | 6.29 |
| Output stage's gain, rfout over rfd (dB) | 11.28 | 10.59 | 11.79 |
| Output stage's current at codes 0 to 31, startup bench (mA) | 2.390 | 2.154 | 2.585 |
| Output's DC voltage, startup bench (V) | 0.687 | 0.539 | 0.830 |

Against the second version's CI (A_rfd 13.41 dB and a stage gain of 4.65 dB at tt), rfd
swings 7.5 dB less for 0.9 dB less overall gain. The stage alone (`make crossings`,
reference corners, out_stage bench) has 48.8, 43.2 and 55.0 mS of gm, an open-loop gain
of 4.03, 3.73 and 4.28 and a loop gain of 1.13, 0.78 and 1.50 at tt, ss_hot and ff_cold
(doc/lna_out.md).

### Noise

The noise figure is worst at ss_hot and code 0, where F-1 is 1.178. Of that, the noise
bench of the same run gives each block's share:

| Source | Share of F-1 at ss_hot, code 0 |
|---|---|
| lna_core | 0.373 (M1's four PCells 0.335, M2 0.038) |
| lna_out | 0.316 (Rfb 0.126, PMOS 0.118, NMOS 0.062, the rest 0.010) |
| Lg | 0.240 |
| Ld | 0.197 |
| lna_bias | 0.027 |
| Ls | 0.024 |
| rfs wire inductance | 0.002 |

### Linearity

The transistor two-tone at the trimmed code runs at −40 and −30 dBm a tone and reads
its products through a Hann window, and the IIP3 rows take the worse power (twotone
bench, same run). The products of each power and their G3 at the trimmed code come from
that bench's waveforms, read with lna/twotone.py.

| Corner | Code | 2f1−f2 at −40 / −30 dBm (dBm) | 2f2−f1 at −40 / −30 dBm (dBm) | IM3 slope | IIP3, worse power (dBm) | G3 of 2f1−f2 / 2f2−f1 at −30 dBm (A/V³) |
|---|---|---|---|---|---|---|
| tt | 14 | +10.28 / +9.41 | +12.99 / +11.02 | 3.17 | +9.41 | −0.011 + 0.028j / −0.021 − 0.002j |
| ss_hot | 8 | +5.01 / +4.89 | +4.10 / +3.65 | 3.09 | +3.65 | −0.071 − 0.026j / −0.097 − 0.025j |
| ff_cold | 14 | +5.45 / +4.93 | +9.91 / +9.30 | 3.10 | +4.93 | −0.004 + 0.090j / −0.006 + 0.033j |

At tt the trim leaves both products' G3 under 0.03 A/V³. At ss_hot the code chosen at
1.2 V and 27 C meets 1.08 V and 85 C, and an in-phase residual of the null's shift with
supply and temperature sets the IIP3. At ff_cold quadrature IM3 on the lower product
sets it. The model puts the output stage alone at +4.86 dBm and M1 alone at +8.39 dBm at
tt, and holding the stage linear lowers the whole from +9.01 to +4.71 dBm, because the
stage's in-phase part cancels some of the core's (trim bench, same run).

The datasheet (doc/datasheet.md, `make datasheet`) is still the second version's record,
with IIP3 against input power, the untrimmed IIP3 at the held tt code and IIP3 against
code on the open-loop pair. It has not been run on the third version.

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
runs transistor two-tones only at the returned code. The model's trim lands on codes 14, 8 and 14 at tt, ss_hot and
ff_cold, with its zero at 13.68, 7.84 and 13.81 (trim bench of CI's run on 00b0f44
and again on 5a8886f), and on codes 11 to 16 over the 20 mismatch samples at tt (trim
bench of CI's run on 5a8886f).

The DAC gives the input replica 6.5 uA x (28 + code), a span of 59/28 = 2.11:1, so a
step is 3.6% of the replica's current at code 0 and 1.7% at code 31. M1 carries about
eight times the replica's current, 1.49 to 2.96 mA from code 0 to 31 at tt (startup bench). The
output stage's replica gets 91 uA from a fixed branch, apart from the code. The whole
circuit's null lies below M1's own on this version, and K = 28 places it near code 8 at
ss and 14 at tt and ff (doc/bias.md).

`make trim-spread` runs the model's trim on 20 mismatch samples at each of tt, ss and ff
(doc/trim_spread.md). No sample clips or fails: the codes run from 10 to 15 at tt
(sigma 1.50), 4 to 9 at ss (sigma 1.47) and 10 to 16 at ff (sigma 1.61), which leaves
5.1 sigma free to code 0 at ss and 10.9 sigma free to code 31 at ff, and the lowest
model IIP3 of the 60 samples is +5.38 dBm (ff).

## Model

lna/model.py forms the cascade's third-order Volterra IM3 by the method of nonlinear
currents, at rfout and at rfd. It fits the cubic Taylor expansion of Ids(vg, vd, vs),
cross terms included, of M1, the cascode and each device of the output pair to DC sweeps of
nominal copies at each device's operating point in the whole circuit, and the cubic
expansion of each signal gate's charge to the copies' capacitances from a low-frequency
`.ac`. It drives the expansions with the voltages at the internal gate and bulk nodes of
the kit's RF model, behind its gate resistance and substrate network, and takes the
transfer impedances at the tones, their harmonics and their beat from `.ac` of the whole
circuit. lna/sample.py holds the device list, with the output stage as one table, and
runs each mismatch sample in one ngspice session. The trim bench also prints each
device's IIP3 alone, the whole IIP3 with each device held linear, the cost of the output
stage, A_rfd, the stage's gain and its IIP3 at rfd and, on the nominal sample, the trim's
shift for 5% more current in M1 and in the output stage.

At tt and the trimmed code 14 the model is within 0.08 and 0.47 dB of the transistor
two-tones at codes 0 and 31, 1.61 dB at the trimmed code and 0.82 dB at rfd (agreement
bench of CI's run). Its in-phase G3 swings by 26.6 times its largest error at the fit
codes (0.014 A/V³), so the trim has authority over the model's error. It puts M1 alone at
+8.39 dBm, the cascode alone at −2.17 dBm, the output stage's NMOS and PMOS alone at
+5.54 and +0.55 dBm, and the whole with the stage held linear at +4.71 dBm, against
+9.01 dBm for the whole. 5% more current moves the trim's zero by −2.30 codes in M1 and
−0.14 codes in the output stage (trim bench, same run), so the trim follows M1. doc/model.md
gives the runs, the equations, the cause found for the first release's offset at the
trimmed code and what the model leaves out.

`make model-check`, which compares the model with transistor two-tones on mismatch
samples and at held temperatures (doc/model.md), has not been run on the third version,
so its record is the second version's.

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
| `make crossings` | Each block's shortest bench, with the output stage's current, output voltage, gm, open-loop and loop gain and its bias loop's phase margin, at slow and cold, fast and hot at 1.08 V, and passives against transistors | doc/crossings.md |
| `make dac`, `make out-stage` | The DAC's currents, and the output stage's current, output voltage, gm, output admittance, open-loop and loop gain, at the three corners | doc/bias.md, doc/lna_out.md |
| `make latchup` | Every part of N+Activ in the drawn core against the 20 um reach of rule LU.b, which signoff's DRC judges on whole shapes only (doc/layout.md) | printed |
| `make layout-png` | The picture of the drawn core | doc/lna_core_layout.png |
| `make datasheet` | The row benches at the three corners, gain, NF and S11 against frequency at the three corners, IIP3 against code from transistors and model, the untrimmed IIP3 at the held tt code, and IIP3 and gain against input power at each corner's own trim code, with the plots | doc/datasheet.md, doc/datasheet/ |
| `make logic`, `make flow` | The control logic's Icarus benches and its OpenROAD flow | doc/logic.md |
| `make model-check` | The model against transistor two-tones at the trimmed code on two mismatch samples of two draws, and on the nominal sample at −40 and 85 C with the 27 C code held, on the extracted core | doc/model.md |

The records of `make trim-spread` and `make crossings` are the third version's. Those of
`make datasheet` and `make model-check` are still the second version's and have not
been run on this one, so their figures do not describe the macro as built.

## Files

| Folder | Contents |
|---|---|
| ip/ | Block subcircuits and the top level `lna` |
| layout/ | The klayout.db script that draws lna_core, its picture script, its latch-up reach check and the finger merge of its extracted netlist |
| benches/ | ngspice decks, the two-tone, model trim, agreement and logic bench commands, and the spread and crossings runs |
| lna/ | Volterra model with its ngspice session and decks, trim, two-tone decks and measurement, noise shares and S-parameter stability |
| rtl/, flow/ | The control logic in SystemVerilog with its testbench, and its OpenROAD flow |
| signoff/ | Sign-off configurations, the copied limits and the pending list |
| tests/ | pytest cases, their inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | Design review, design failures, bias, output-stage and layout notes, records |
