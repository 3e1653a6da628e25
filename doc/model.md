# Volterra model

The model predicts the two-tone IM3 of the whole macro, in phase and quadrature and
on both products, at any trim code, mismatch sample, supply and temperature. It takes
every parameter from simulations of the same netlists that `signoff` judges (the
extracted core and the other blocks as transistors), made in one ngspice session for
each sample, so a sample's mismatch draw holds for all its codes and temperatures.
It is what the trim uses in sign-off, and it alone judges the trimmed IIP3 over
mismatch and over temperature with the code held, where a transistor two-tone on
every sample would take far too long.

The code is lna/model.py (the equations), lna/session.py (the ngspice process),
lna/sample.py (the model's deck, its device list and the session of one sample) and
lna/decks.py (netlist text helpers). lna/transistor.py builds and runs the transistor
two-tone decks. The benches benches/model_trim.py, benches/twotone.py and
benches/agreement.py are thin commands on top of these.

## How a code is evaluated

1. **Operating point.** An `op` of the whole macro gives the terminal voltages of the
   input device M1, the cascode M2 and the output device. Their currents come from
   0 V senses that the bench adds in the source coil's lead (M1 and M2 carry the same
   current) and in the output device's source lead.
2. **Taylor coefficients.** A nominal copy (mm_ok=0) of each device, with the size
   and options of its schematic instance, sits in a second small circuit loaded in
   the same session. A DC sweep of the copy covers a grid about the circuit's
   terminal voltages: 9 gate values over ±40 mV, 5 drain values over ±100 mV and 5
   source values over ±40 mV (the output device's source is grounded, so its grid is
   9 by 5). A polynomial of total order 5 is fitted to the grid, and its origin moved
   along the gate until the copy carries the circuit's current. A threshold shift
   leaves the derivatives at equal current unchanged, so a sample's mismatch enters
   through its operating point. The result is the cubic Taylor expansion of
   Ids(vg, vd, vs) with every cross term. The bulk is on ground, so the source terms
   carry the body effect of M1 (source on Ls) and M2 (source on casc).
3. **Transfer impedances.** `.ac` of the whole macro, once with the tone source and
   once with a unit test current across each device's channel, gives every terminal
   voltage and rfout at 2.39, 2.43, 2.47 and 2.51 GHz, at 4.86 and 4.94 GHz, and at
   40 MHz. These carry the reactive 2f and Δf terminations of both stages, and the
   linear part of every device, gate charge included.
4. **Nonlinear currents.** The tones give first-order voltages at every terminal.
   The second-order terms of each device's expansion give currents at 2f1, 2f2 and
   ±(f2−f1), which the transfer impedances turn into second-order terminal voltages.
   The third-order terms, and the second-order terms mixing first- and second-order
   voltages, give currents at 2f1−f2 and 2f2−f1, whose sum at rfout is the IM3.
5. **Figures.** G3 and IIP3 use the definitions of the transistor two-tone: load
   current into 150 fF ∥ 5 kΩ, matched input voltage (half the EMF), −30 dBm a tone,
   and G3 on each product's own fundamental phase (lna/trim.py, `complex_g3`).

The bench also prints each device's IIP3 with the other two kept linear
(`iip3_m1_alone_dbm`, `iip3_m2_alone_dbm`, `iip3_mo_alone_dbm`).

The model leaves out the nonlinearity of the gate charge and of the junction
capacitances, and every term above third order. The agreement figures below show
that these do not move the IIP3 by more than the limits at tt, so they were not
added.

## Benches

| Bench | Rows | What it runs |
|---|---|---|
| trim | iip3_mismatch, iip3_held | Model IM3 at codes 2, 15 and 28 at 1.2 V and 27 C, the trim, and the model's IIP3 at that code at the row's supply and temperature, for each mismatch sample |
| agreement | model_code0, model_code31, model_trimmed_code | The model and transistor two-tones at codes 0, 31, the fit codes and the trimmed code, at tt |
| twotone | iip3_typ, iip3, iip3_stretch | The model's trim at the corner's process with 1.2 V and 27 C, then a transistor two-tone at that code at the corner's supply |

`benches/model_trim.py --code N` holds code N instead of trimming, and
`--codes 0,4,8` prints the model's IIP3 and G3 at each listed code.

A sample takes about 35 s on one core (four codes, each with one `op`, 12 `.ac`
runs and the copies' sweeps).

## Agreement with the transistors

The agreement bench at tt gave these IIP3 figures in the run of `make datasheet-rows`
(`signoff sim benches/datasheet.toml ac noise twotone trim agreement startup function
stability logic flow -j 5 --out build/datasheet/rows`, extracted core with its fingers
merged). The transistor two-tones at codes 0 and 31 use the 4 ps step, and the one at
the trimmed code the 2 ps step.

| Code | Product | Model (dBm) | Transistors (dBm) | Difference (dB) | Limit (dB) |
|---|---|---|---|---|---|
| 0 | worse of the two | -8.04 | -6.49 | 1.56 | 2 |
| 31 | worse of the two | -4.44 | -4.81 | 0.37 | 2 |
| 18 (trimmed) | 2f1-f2 | -1.53 | +0.30 | 1.83 | 2 |
| 18 (trimmed) | 2f2-f1 | +1.55 | +1.54 | 0.00 | 2 |

The same run printed G3 (A/V³ of load current per matched input voltage, in-phase
plus j quadrature) of model and transistors side by side. The fit codes and codes 0
and 31 come from the 4 ps two-tones.

| Code | Product | Model | Transistors |
|---|---|---|---|
| 0 | 2f1-f2 | +1.087 +0.591j | +0.776 +0.406j |
| 0 | 2f2-f1 | +1.094 -0.107j | +0.739 -0.151j |
| 2 | 2f1-f2 | +0.978 +0.567j | +0.692 +0.381j |
| 2 | 2f2-f1 | +0.988 -0.080j | +0.653 -0.136j |
| 15 | 2f1-f2 | +0.187 +0.412j | +0.015 +0.213j |
| 15 | 2f2-f1 | +0.240 +0.124j | -0.009 +0.010j |
| 28 | 2f1-f2 | -0.644 +0.281j | -0.755 +0.064j |
| 28 | 2f2-f1 | -0.514 +0.347j | -0.730 +0.200j |
| 31 | 2f1-f2 | -0.834 +0.255j | -0.936 +0.035j |
| 31 | 2f2-f1 | -0.683 +0.399j | -0.896 +0.247j |
| 18 | 2f1-f2 | -0.004 +0.380j | -0.162 +0.190j |
| 18 | 2f2-f1 | +0.064 +0.175j | -0.180 +0.046j |

On the merged view the model's quadrature G3 of the lower product at the trimmed code
is twice the transistors' (0.380 against 0.190), so the model reads the trimmed IIP3
1.83 dB low, 0.17 dB inside row model_trimmed_code. Its in-phase G3 is still too
expansive at low codes (1.09 against 0.78 at code 0), so its null lies above the
transistors', which sit near code 15 where the model's G3 is still +0.19. With the
other devices kept linear, the model puts the cascode M2 (-1.43 dBm) and the output
device (-0.78 dBm) well below M1 (+5.88 dBm) at code 18.

The trim bench over 20 mismatch samples at tt, in the same run, gave trimmed codes 12
to 20 and a worst IIP3 of -1.66 dBm at 27 C (row iip3_mismatch, at least -5 dBm). With
the 27 C code held, the worst over both temperatures was -2.44 dBm at -40 C (row
iip3_held, at least -8 dBm). On the nominal sample the model's trimmed IIP3 is
-1.53 dBm (row iip3_model_typ, at least -5 dBm).

## Noise and S-parameters

The noise bench runs `.noise` and lna/noise.py reports every source's share of F−1,
summed by block, with the part that no printed source holds. The stability bench
runs `.sp`, and lna/sparam.py reads the S-parameters into scikit-rf, writes a
Touchstone file of each code into its run folder and computes μ.

## Planted fault

tests/faults/fixed_units_off.patch wires the gates of the switches above the fixed
DAC units (the 64 units of the input replica and the 34-unit floor of the output
branch) to pdb instead of pd. The layout is drawn again from the patched schematic,
and row iip3_mismatch must fail.

Two runs of the trim bench on a patched copy with the layout drawn again
(`signoff sim signoff/lna.toml trim --corner tt --samples 2`, extracted core) gave
trimmed codes 3 and 2 and a model IIP3 of -7.53 and -10.21 dBm, so the row fails.
The null falls to the bottom codes because the output branch has lost its floor.

A first version of the fault switched off only the 64 units of the input replica,
as the plan proposed. On the same two samples the trim then clipped at code 31 and
the model's IIP3 was -4.60 dBm, which still meets row iip3_mismatch, because the
output branch, not M1, places the null. That version was not committed.
