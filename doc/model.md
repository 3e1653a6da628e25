# Volterra model

The model predicts the two-tone IM3 of the whole macro, in phase and quadrature and
on both products, at any trim code, mismatch sample, supply and temperature, at rfout
and at rfd. It takes every parameter from simulations of the same netlists that
`signoff` judges (the extracted core and the other blocks as transistors), made in one
ngspice session for each sample, so a sample's mismatch draw holds for all its codes,
temperatures and netlist variants. It is what the trim uses in sign-off, and it alone
judges the trimmed IIP3 over mismatch and over temperature with the code held, where a
transistor two-tone on every sample would take far too long.

The code is in lna/:

| File | Contents |
|---|---|
| model.py | Taylor and charge fits, the nonlinear-current equations, IIP3 and G3 |
| sample.py | The device list, the model's deck and its netlist variants, and the session of one sample |
| session.py | The ngspice process, fed command by command |
| decks.py | Netlist text helpers shared with the transistor decks |
| transistor.py | The transistor two-tone decks, their runner and the two-power figures |

benches/model_trim.py, benches/twotone.py and benches/agreement.py are thin commands on
top of these.

## Devices

The model carries M1, the cascode M2 and every device of the output stage. M1 and M2
are fixed. The output stage is one table in lna/sample.py (`OUTPUT_STAGE`), a row per
device, so that a new lna_out needs only new rows:

| Column | Transimpedance pair (now) | Open-loop pair (second version) | First release |
|---|---|---|---|
| Model name | mn, mp | mn, mp | mo |
| Instance stem in ip/lna_out.spice | Xmn (Xmn0 to Xmn4), Xmp (Xmp0 to Xmp9) | Xmn (Xmn0, Xmn1), Xmp (Xmp0 to Xmp9) | Xmo (Xmo0 to Xmo3) |
| Polarity | 1, −1 | 1, −1 | 1 |
| Gate, drain net | gate_n, out and gate_p, out | gate_n, out and gate_p, out | gate, drain |
| Source and bulk net | vss, vdd | vss, vdd | vss |
| Replica stem | Xmrn, and none for the PMOS | Xmrn, Xmrp | Xmr |

The feedback resistor Rfb with its DC block, and the PMOS gate feed, are linear and
enter through the transfer impedances of the whole circuit's `.ac`, like every other
passive. The netlist variant for 5% more output-stage current narrows the NMOS replica
alone, since the PMOS carries the NMOS's current.

Each output device's source lead gets a 0 V sense on its supply, which gives its
drain-to-source current with its sign. A PMOS current is negative and, like an NMOS
current, rises with the gate voltage, so the Taylor fit takes the polarity and checks
the sign. A nominal copy of a PMOS keeps its bulk on a source at the supply's voltage.

## How a code is evaluated

1. **Operating point.** An `op` of the whole macro gives the terminal voltages of every
   device and, from the senses, its current.
2. **Channel expansion.** A nominal copy (mm_ok=0) of each device, with the size and
   options of its schematic instances, sits in a second small circuit loaded in the same
   session, its bulk on its supply. A DC sweep of the copy covers 9 gate values over
   ±40 mV, 5 drain values over ±100 mV and 5 source values over ±40 mV about the
   circuit's terminal voltages, a source on a supply included. A polynomial of total
   order 5 is fitted to the grid, and its origin is moved along the gate until the copy
   carries the circuit's current:

   i_ch(vg, vd, vs) = Σ c_abc · vg^a · vd^b · vs^c, 1 ≤ a+b+c ≤ 3

   A threshold shift leaves the derivatives at equal current unchanged, so a sample's
   mismatch enters through its operating point. The copy's bulk stays on its supply, so
   the body effect is in the source terms, and step 4 refers every small-signal
   terminal voltage to the bulk's.
3. **Gate charge.** At 5 gate, 3 drain and 3 source values about the same point, an
   `.ac` of the copy at 10 MHz with a unit AC source on each swept terminal in turn
   gives the gate's capacitances C_gj = ∂Q_g/∂v_j = −Im(I_g)/ω (I_g into the source that
   drives the gate). The copies sit on sources of their own, so every copy whose gate
   charge is carried steps through its own grid in the same `.ac` runs. One polynomial
   charge of total order 4 is fitted to all of them at once, which gives

   Q_g(vg, vd, vs) = Σ q_abc · vg^a · vd^b · vs^c, 1 ≤ a+b+c ≤ 3
4. **Transfer impedances.** `.ac` of the whole macro, once with the tone source, once
   with a unit test current across each device's channel and once with a unit current
   drawn from each device's gate, gives every terminal voltage, rfd and rfout at 2.39,
   2.43, 2.47 and 2.51 GHz, at 4.86 and 4.94 GHz, and at 40 MHz, all from one linear
   sweep for each source from 40 MHz to 4.94 GHz in 10 MHz steps. These carry the
   reactive 2f and Δf terminations of both stages, and the linear part of every device.
   The gate and bulk voltages are read at the internal nodes that the kit's RF model
   (rfmode = 1) adds inside each device, behind its gate resistance (node GP) and its
   substrate network (node BP), in the device's first instance, because the channel's
   expansion acts on V(GP) − V(BP), V(D) − V(BP) and V(S) − V(BP). At DC these nodes
   sit on the gate and the bulk, which the bench checks, so the copies' DC sweeps hold.
5. **Nonlinear currents.** The tones give first-order voltages v^(1) at every terminal.
   The second-order terms give a channel current and a gate current at 2f1, 2f2 and
   ±(f2−f1),

   i_ch^(2)(ω) = Σ_{a+b+c=2} c_abc [vg^a vd^b vs^c](ω),  i_g^(2)(ω) = jω Σ_{a+b+c=2} q_abc [vg^a vd^b vs^c](ω)

   which the transfer impedances turn into second-order terminal voltages,
   v_k^(2)(ω) = Σ_devices z(k, channel)(ω) i_ch^(2)(ω) + z(k, gate)(ω) i_g^(2)(ω).
   The third-order terms of both expansions, taken on v^(1) + v^(2), give the currents
   at 2f1−f2 and 2f2−f1, whose sum through the transfer impedances to a node is that
   node's IM3. Every product and sum is taken on two-sided spectra, so the 3/4 and the
   cross-products come out of the algebra.
6. **Figures.** G3 and IIP3 use the definitions of the transistor two-tone: load
   current into 150 fF ∥ 5 kΩ, matched input voltage (half the EMF), −30 dBm a tone,
   and G3 on each product's own fundamental phase (lna/trim.py, `complex_g3`). The
   IIP3 to rfd is the same, with v(rfd) in place of v(rfout):
   IIP3 = P_in + (P_fund − P_IM3)/2 on each product.

A device is held linear by leaving its expansion out of the sums while its linear part
stays in the transfer impedances. Every figure below holds that device's channel and
gate charge linear together.

## What the trim bench prints

At the code that it finds (or holds with `--code N`), at the row's supply and
temperature:

| Figure | Definition |
|---|---|
| iip3_dbm, iip3_low_dbm, iip3_high_dbm | IIP3 at rfout, the worse product and each product |
| iip3_rfd_dbm, iip3_rfd_low_dbm, iip3_rfd_high_dbm | The same at rfd |
| iip3_NAME_alone_dbm, iip3_NAME_alone_rfd_dbm | Device NAME nonlinear, every other device linear |
| iip3_NAME_linear_dbm | The whole with device NAME held linear |
| iip3_out_linear_dbm | The whole with every output-stage device held linear |
| output_cost_db | iip3_out_linear_dbm − iip3_dbm (row output_cost) |
| a_rfd_db | A_rfd, 20·log10 of twice the gain from the source's EMF to rfd at 2.45 GHz |
| stage_gain_db | The output stage's gain, rfout over rfd at 2.45 GHz |
| iip3_stage_alone_dbm | The whole with every device but the output stage's held linear |
| iip3_stage_rfd_dbm | The stage's own IIP3 at rfd, iip3_stage_alone_dbm + a_rfd_db, in dBm of a 50 Ω port at the same voltage |
| trim_zero | The fractional zero of the trim's parabola |

On the nominal sample (no seed), two netlist variants are loaded into the same
session after the trim. In the first, the input replica (the instance with drain vbc
and gate vb) is 5% narrower, so M1 carries about 5% more current. In the second, every
output-stage replica is 5% narrower. Each variant is trimmed from the same three fit
codes, and the bench prints the shifts of the fractional zero and their ratio:

   null_follows_m1 = |n0(M1 +5%) − n0| / |n0(output +5%) − n0|

The mismatch samples skip the variants, which keeps their runs to four codes.

## Benches

| Bench | Rows | What it runs |
|---|---|---|
| trim | iip3_mismatch, iip3_held, trim_found, iip3_model_typ, output_cost, null_follows_m1 | Model IM3 at codes 1, 15 and 29 at 1.2 V and 27 C, the trim, the model at that code at the row's supply and temperature, and on the nominal sample the two variants' trims |
| agreement | model_code0, model_code31, model_trimmed_code, model_rfd, trim_authority | The model and transistor two-tones at codes 0, 31 and the fit codes (4 ps), and at the trimmed code at −40 and −30 dBm (2 ps), at tt |
| twotone | iip3_typ, iip3, iip3_stretch, iip3_budget, trim_inside | The model's trim at the corner's process with 1.2 V and 27 C, then transistor two-tones at that code at −40 and −30 dBm at the corner's supply |
| check_sample, check_held | Stretch rows of benches/model_check.toml, off the sign-off | The agreement bench with `--trimmed-only`: the model's trim, then the fine two-tones at the trimmed code alone, at −40 and −30 dBm (see Model check on mismatch samples and held temperatures) |

`benches/model_trim.py --code N` holds code N instead of trimming, and
`--codes 0,4,8` prints the model's IIP3 and G3 at each listed code.

The agreement bench compares the model with the figure that the rows judge: at the
trimmed code, each product's transistor IIP3 is the worse of its two powers. It also
prints

   trim_authority = (max G3_i − min G3_i) / max_fit |G3_i,model − G3_i,transistors|

where G3_i is the in-phase G3 of 2f1−f2 at rfout, the swing is taken over the model's
codes from 0 to 31 (0, the fit codes, the trimmed code and 31) and the error over the
fit codes 1, 15 and 29.

A nominal run of the trim bench evaluates ten codes (the three fit codes, the trimmed
code and the two variants' fit codes), and a mismatch sample four codes. Each evaluation
runs one `op`, one `.ac` sweep of 491 points for the tone source, for each device's
channel and for each signal gate (8 with the complementary pair), the copies' DC sweeps
and one capacitance grid of 135 `.ac` runs for all the copies. Every `.ac` solves the
operating point again, which costs more than the sweep's 491 points, so one sweep takes
the place of three runs for each source. Each evaluation logs the time of its operating
point, device fits and transfer impedances. On the nominal sample at tt, one evaluation
takes about 9 s, of which the transfer impedances take 5 s.

## On the transimpedance stage

With the third version's output stage, a complementary pair with Rfb from its output
back to rfd, the trim bench on the nominal sample gives these figures (trim bench of CI's
`signoff run signoff/lna.toml` on commit 00b0f44, extracted core; the trim at the
corner's process with 1.2 V and 27 C, the figures at the corner's supply and
temperature):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| G3 of 2f1−f2 at codes 1, 15 and 29 (A/V³) | +0.206, −0.017, −0.133 | +0.106, −0.087, −0.184 | +0.210, −0.015, −0.134 |
| trim_code (trim_zero) | 14 (13.68) | 8 (7.84) | 14 (13.81) |
| iip3_dbm (2f1−f2 / 2f2−f1) | +9.01 (+9.01 / +12.63) | +3.89 (+4.80 / +3.89) | +5.10 (+5.10 / +7.40) |
| iip3_rfd_dbm | +0.61 | +3.40 | −1.08 |
| M1, M2, NMOS, PMOS alone (dBm) | +8.39, −2.17, +5.54, +0.55 | +2.86, −2.39, +4.15, +0.63 | +11.89, −2.49, +6.90, +1.63 |
| Whole with M1, M2, NMOS, PMOS held linear (dBm) | −2.58, +2.84, +2.22, +9.32 | −2.97, +0.27, +1.03, +3.49 | −2.49, +5.00, +4.00, +5.21 |
| Whole with the stage held linear (dBm) | +4.71 | +14.00 | +3.27 |
| A_rfd, stage gain (dB) | 7.49, 11.32 | 6.61, 10.63 | 7.69, 11.83 |
| Zero shift for 5% more M1 / stage current (codes) | −2.30 / −0.14 | −2.17 / −0.12 | −2.31 / −0.14 |

Every device alone gives a lower IIP3 than the whole, because the trim nulls the sum of
their in-phase parts, and the cascode alone is now the largest term. The output stage's
G3 cancels some of the core's at tt and ff_cold, so holding it linear lowers the whole.
At ss_hot the code chosen at 1.2 V and 27 C leaves the core near its own null at 1.08 V
and 85 C, and the stage's part is what remains (row output_cost, Design failures,
"Output stage cost at ss_hot").

The agreement bench of the same run compares the model with the transistor two-tones at
tt: within 0.08 dB at code 0, 0.47 dB at code 31, 1.61 dB at the trimmed code 14 on
2f2−f1 (0.40 dB on 2f1−f2) and 0.82 dB at rfd. The model's in-phase G3 of 2f1−f2 at the
fit codes 1, 15 and 29 is +0.206, −0.017 and −0.133 A/V³ against the transistors'
+0.205, −0.022 and −0.147 at −30 dBm a tone, so its largest error is 0.014 A/V³ and row
trim_authority reads 26.6. With rfd swinging 7.5 dB less than on the open-loop pair, the
fifth-order part of the transistors' products at −30 dBm that kept the row at 2.36 on
the second version is small. `make model-check` has not been run on the third version,
so the section "Model check on mismatch samples and held temperatures" below holds the
second version's figures.

## On the open-loop pair

With the second version's output stage, an open-loop complementary NMOS and PMOS pair (rfd
shunt about 500 Ohm) and the fit codes 1, 15 and 29, the trim bench on the nominal
sample gave these figures at each corner (trim bench of the second version's CI,
`signoff run signoff/lna.toml`, extracted core; the trim at the corner's process with
1.2 V and 27 C, the figures at the corner's supply and temperature):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| G3 of 2f1−f2 at codes 1, 15 and 29 (A/V³) | +0.151, +0.032, −0.024 | −0.017, −0.128, −0.191 | +0.350, +0.303, +0.315 |
| trim_code (trim_zero) | 21 (21.05) | 0, clipped (−0.70) | 31, clipped (no falling zero) |
| iip3_dbm (2f1−f2 / 2f2−f1) | −0.86 (+3.72 / −0.86) | +2.00 (+5.12 / +2.00) | −3.30 (+0.79 / −3.30) |
| iip3_rfd_dbm | +6.28 | +9.57 | +4.60 |
| M1, M2, NMOS, PMOS alone (dBm) | +4.17, −0.53, −2.88, −9.00 | +2.57, −2.73, +0.76, −4.18 | +6.50, +0.39, −4.57, −12.09 |
| Whole with M1, M2, NMOS, PMOS held linear (dBm) | +0.85, −1.03, −8.92, −3.19 | −2.77, +0.49, −4.07, +0.48 | −2.09, −3.43, −12.10, −4.81 |
| Whole with the pair held linear (dBm) | +7.88 | +13.75 | +9.08 |
| output_cost_db (row output_cost, at most 1) | 8.74 | 11.75 | 12.38 |
| a_rfd_db, stage_gain_db | 15.32, 4.67 | 10.90, 4.32 | 17.32, 5.02 |
| Stage alone at the input, at rfd (dBm) | −1.29, +14.03 | +2.11, +13.01 | −3.69, +13.63 |
| Zero shift for 5% more M1 current, pair current (codes) | −3.07, −11.94 | | |
| null_follows_m1 (row, at least 2, at tt) | 0.26 | | |

Each device of the pair alone makes more IM3 than the whole macro at tt, so their
products cancel in part, but the pair still sets the trimmed IIP3, with the upper
product the worse. The trim's zero follows M1's current about 34 times as far as on the first
release (−3.07 against −0.09 codes), but the pair's fixed bias still moves it about
four times as far. At ss the pair is compressive and at ff expansive, so the whole
circuit's null leaves the DAC's range at both (Design failures, "Trim clips at ss_hot
and ff_cold"); the zero shifts printed there describe a parabola outside its fit
codes and are not given.

The agreement bench of the same run gave, at tt:

| Code | Node, product | Model (dBm) | Transistors (dBm) | Difference (dB) | Row, limit |
|---|---|---|---|---|---|
| 0 | rfout, worse | −0.82 | −0.62 | 0.20 | model_code0, 2 |
| 31 | rfout, worse | −1.31 | −1.56 | 0.26 | model_code31, 2 |
| 21 (trimmed) | rfout, 2f1−f2 | +3.72 | +2.60 | 1.12 | model_trimmed_code, 2 |
| 21 (trimmed) | rfout, 2f2−f1 | −0.86 | −1.10 | 0.25 | model_trimmed_code, 2 |
| 21 (trimmed) | rfd, 2f1−f2 | +9.42 | +9.62 | 0.20 | model_rfd, 2 |
| 21 (trimmed) | rfd, 2f2−f1 | +6.28 | +5.79 | 0.49 | model_rfd, 2 |

G3 (A/V³, in-phase plus j quadrature) from the same run. Codes 0, 1, 15, 29 and 31
come from the 4 ps two-tones at −30 dBm, the last rows from the 2 ps two-tones at the
trimmed code.

| Code | Product | Model | Transistors |
|---|---|---|---|
| 0 | 2f1−f2 | +0.164 +0.158j | +0.146 +0.161j |
| 1 | 2f1−f2 | +0.151 +0.153j | +0.132 +0.157j |
| 15 | 2f1−f2 | +0.032 +0.126j | −0.015 +0.141j |
| 29 | 2f1−f2 | −0.024 +0.137j | −0.106 +0.169j |
| 31 | 2f1−f2 | −0.029 +0.140j | −0.117 +0.175j |
| 21, −40 dBm | 2f1−f2 | +0.003 +0.128j | +0.012 +0.146j |
| 21, −40 dBm | 2f2−f1 | +0.040 +0.348j | +0.020 +0.315j |
| 21, −30 dBm | 2f1−f2 | +0.003 +0.128j | −0.065 +0.152j |
| 21, −30 dBm | 2f2−f1 | +0.040 +0.348j | −0.029 +0.369j |

The model follows the transistors' IIP3 within 1.2 dB everywhere, but its in-phase G3
swings by only 0.193 A/V³ over the codes against a largest error of 0.082 A/V³ at the
fit codes (code 29), so trim_authority is 2.36 and the row is missed. The quadrature,
0.13 to 0.18 A/V³ on the lower product and 0.23 to 0.43 A/V³ on the upper, sets the IIP3
at every code.

**The error at the fit codes is fifth order.** At the trimmed code the transistors'
in-phase G3 of 2f1−f2 is +0.012 A/V³ at −40 dBm and −0.065 A/V³ at −30 dBm, while the
model, which is third order, has one G3 at every power. A scratch script ran the
agreement bench's 4 ps two-tones at the fit codes at −40 dBm as well (rfd shunt at
406 Ohm, before the last change of Xrp, tt header of the agreement run of that version):

| Code | Model | Transistors, −30 dBm, in-phase | Transistors, −40 dBm |
|---|---|---|---|
| 1 | +0.144 +0.140j | +0.129 | +0.153 +0.142j |
| 15 | +0.029 +0.111j | −0.009 | +0.039 +0.119j |
| 29 | −0.026 +0.119j | −0.093 | −0.013 +0.137j |

At −40 dBm the model's in-phase error at the fit codes is at most 0.013 A/V³, which
would put trim_authority near 14. The transistors' in-phase G3 at −30 dBm is pulled
down by a part that grows with the square of the tone, so their −30 dBm null lies near
code 14 while their small-signal null lies near code 25, with the model's at 21. The
row's comparison at −30 dBm, where the trim's three IM3 values are taken, is kept.

## Two input powers

At the trimmed code the transistor two-tone runs at −40 and −30 dBm a tone, in two
ngspice processes side by side (lna/transistor.py, `simulate_powers`). lna/twotone.py
(`two_powers`) takes each product's IIP3 as the worse of its two powers, the figure
iip3_dbm as the worse product, and prints iip3_m40_dbm, iip3_m30_dbm and im3_slope, the
rise of the worse product's IM3 in dB per dB of input between the two powers. The
trim's three IM3 values stay at −30 dBm, and the model, which is third order, has one
IIP3 at every power.

The 2f1−f2 bin of a run with one tone shows the transient's floor. These runs were made
on the first release's output stage. At tt and code 18,
−40 dBm at 2.43 GHz alone gave 28.0 mV of fundamental at rfout (scratch copy of the
twotone bench's deck with the second tone's amplitude at 0, 2 ps step, extracted core):

| Window | rfout, 2f1−f2 bin | rfout, 2f2−f1 bin | rfd, 2f1−f2 bin | rfd, 2f2−f1 bin |
|---|---|---|---|---|
| Rectangular | 253 nV | 389 nV | 20.6 nV | 13.0 nV |
| Hann | 13.6 nV | 2.5 nV | 5.3 nV | 2.1 nV |

The floor of the rectangular window is the DC blocks' settling tail (the rectified DC
steps on the output and gate coupling capacitors and settles over 15 to 20 ns), whose
leakage falls off only as 1/f. The two-tone at the same code and power put the
products at 3.04 and 2.85 µV at rfout and 270 and 106 nV at rfd, only 17 to 22 dB
above that floor, which moves the upper product's IIP3 by 0.6 dB. lna/twotone.py
therefore correlates through a Hann window. Every tone and product sits on a bin of
the 100 ns window and at least two bins from the next, so the window leaves them
exact, and it lowers the tail's leakage by 25 to 40 dB. The products at −40 dBm then
stand 47 and 60 dB above the floor at rfout and 34 and 33 dB at rfd. At code 15, where
the model with its internal nodes trims, the same one-tone run through the Hann window
gave 10.6 and 1.3 nV at rfout and 3.1 and 1.3 nV at rfd, and the two-tone's products
at −40 dBm (2.33 and 0.55 µV at rfout, 339 and 102 nV at rfd, agreement bench's fine
run) stand 47, 52, 41 and 38 dB above it.

On the pair, at tt and the trimmed code 21, the same one-tone check (a scratch copy of
the −40 dBm deck of the twotone bench in CI's `signoff run signoff/lna.toml`, with the
second tone's amplitude at 0, 2 ps step, extracted core, Hann window) gave 31.5 mV of
fundamental at rfout and a floor of 1.9 and 3.1 nV at rfout and 5.3 and 1.5 nV at rfd
in the 2f1−f2 and 2f2−f1 bins. The two-tone's products at −40 dBm in the same run
(1.53 and 3.15 µV at rfout, 201 and 280 nV at rfd) stand 58.0, 60.1, 31.5 and 45.7 dB
above that floor.

The one-tone run cannot show the time step's own error, which falls on the products
of two tones. At tt and code 15 the fine two-tone at 1 ps against 2 ps (scratch copies
of the agreement bench's fine deck, extracted core, Hann window) gave:

| Step | −40 dBm, 2f1−f2 / 2f2−f1 (dBm) | −30 dBm, 2f1−f2 / 2f2−f1 (dBm) | IIP3 to rfd at −40 dBm, worse product (dBm) |
|---|---|---|---|
| 2 ps | +0.62 / +6.66 | +0.82 / +9.40 | +8.09 |
| 1 ps | +0.08 / +6.58 | +0.58 / +11.08 | +7.56 |

So the 2 ps step, which sign-off uses, reads the lower product's IIP3 0.5 dB high at
−40 dBm and 0.2 dB high at −30 dBm at this code.

## Agreement with the transistors on the first release

These runs were made before the complementary pair landed, on the first release's
single NMOS output device. The agreement bench's command ran at tt on the extracted core with three two-tones at a
time (`PYTHONPATH=. .venv/bin/python benches/agreement.py` with signoff's tt header and
netlist, JOBS at 3). Its transistor two-tones do not depend on the model, so once the
model took its internal nodes the figures were formed again from the same waveforms at
the same trimmed code, 15. The transistor figure at the trimmed code is the worse of
−40 and −30 dBm, as the rows judge it (2 ps step, Hann window).

| Code | Node, product | Model (dBm) | Transistors (dBm) | Difference (dB) | Row, limit |
|---|---|---|---|---|---|
| 0 | rfout, worse | −7.24 | −6.45 | 0.80 | model_code0, 2 |
| 31 | rfout, worse | −5.39 | −4.81 | 0.57 | model_code31, 2 |
| 15 (trimmed) | rfout, 2f1−f2 | +0.17 | +0.62 | 0.45 | model_trimmed_code, 2 |
| 15 (trimmed) | rfout, 2f2−f1 | +5.75 | +6.66 | 0.91 | model_trimmed_code, 2 |
| 15 (trimmed) | rfd, 2f1−f2 | +8.48 | +8.09 | 0.39 | model_rfd, 2 |
| 15 (trimmed) | rfd, 2f2−f1 | +12.78 | +11.39 | 1.39 | model_rfd, 2 |

The same run printed G3 (A/V³ of load current per matched input voltage, in-phase plus j
quadrature). Codes 0, 2, 15, 28 and 31 come from the 4 ps two-tones at −30 dBm, and the
last two rows from the 2 ps two-tone at −40 dBm.

| Code | Product | Model | Transistors |
|---|---|---|---|
| 0 | 2f1−f2 | +0.923 +0.457j | +0.773 +0.395j |
| 0 | 2f2−f1 | +0.908 −0.165j | +0.756 −0.133j |
| 2 | 2f1−f2 | +0.807 +0.428j | +0.689 +0.370j |
| 2 | 2f2−f1 | +0.793 −0.139j | +0.671 −0.117j |
| 15 | 2f1−f2 | −0.028 +0.244j | +0.012 +0.200j |
| 15 | 2f2−f1 | −0.015 +0.066j | +0.011 +0.031j |
| 28 | 2f1−f2 | −0.888 +0.096j | −0.759 +0.049j |
| 28 | 2f2−f1 | −0.814 +0.296j | −0.708 +0.223j |
| 31 | 2f1−f2 | −1.083 +0.067j | −0.940 +0.019j |
| 31 | 2f2−f1 | −0.991 +0.350j | −0.873 +0.270j |
| 15, −40 dBm | 2f1−f2 | −0.028 +0.244j | −0.039 +0.218j |
| 15, −40 dBm | 2f2−f1 | −0.015 +0.066j | −0.053 +0.015j |

The model's in-phase G3 of 2f1−f2 swings by 2.01 A/V³ over its codes, and its largest
in-phase error at the fit codes is 0.130 A/V³ (code 28), so trim_authority is 15.5 (at
least 5). Both in-phase nulls lie at code 15. The model's in-phase G3 is still 15 to
20% steeper against the code than the transistors', and its quadrature is 0.03 to
0.08 A/V³ higher.

The trim bench on the nominal sample gave these figures at the trimmed code
(`signoff sim signoff/lna.toml trim --corner tt --samples 0`, extracted core):

| Figure | Value |
|---|---|
| trim_code, trim_zero | 15, 14.57 |
| iip3_dbm (2f1−f2 / 2f2−f1) | +0.17 (+0.17 / +5.75) dBm |
| iip3_rfd_dbm (2f1−f2 / 2f2−f1) | +8.48 (+8.48 / +12.78) dBm |
| M1 alone, M2 alone, output device alone | +5.63, −1.51, +2.11 dBm |
| Whole with M1, M2, the output device held linear | −0.80, +0.29, +10.15 dBm |
| output_cost_db | 9.98 dB (row output_cost, at most 1) |
| Zero shift for 5% more M1 current, output current | −0.088, −2.64 codes |
| null_follows_m1 | 0.033 (row null_follows_m1, at least 2) |

At ss_hot and ff_cold the same bench trimmed at codes 5 and 20 (zeros 5.05 and 20.31)
and gave an output_cost of −1.05 and 8.15 dB and a null_follows_m1 of 0.039 and 0.094,
at the corner's supply and temperature (`signoff sim signoff/lna.toml trim --corner
ss_hot --samples 0`, likewise at ff_cold). The output stage of the first release still
places the null and costs up to 10 dB of IIP3, so rows output_cost and null_follows_m1
are missed until the second version's stage lands. The same bench with two mismatch samples at 27, −40 and 85 C
(`signoff sim signoff/lna.toml trim --corner tt --samples 2 -j 1`) trimmed both samples
to code 15 and gave a worst IIP3 of −0.01 dBm at 27 C (row iip3_mismatch, at least
−5 dBm) and −0.49 dBm at −40 C with the code held (row iip3_held, at least −8 dBm). A
mismatch sample took 50 to 74 s and the nominal sample 142 s of ngspice time on a
machine shared with other runs.

## Model against transistors at the trimmed code

This finding and its runs belong to the first release's output stage. At code 18 (tt)
the first release's model gave a G3 of 2f1−f2 of −0.004 + 0.380j A/V³
against the transistors' −0.162 + 0.190j (design review W1). The cause was found by
comparing at rfd and device by device, and the fix is carried in the model above. The
runs below are scratch copies of the twotone bench's deck at tt on the extracted core,
2 ps step, −30 dBm a tone, Hann window, and the model before the fix (channel
expansion only, external gates) at the same operating points.

**At rfd.** The transistor two-tone that also wrote v(xdut.rfd) put the core at
+10.17 / +11.70 dBm to rfd (2f1−f2 / 2f2−f1), the model at +5.16 / +6.05 dBm.

**Device by device.** One device at a time was replaced by its linear equivalent: a
current into each terminal of I0 + G·(v − V0) + C·dv/dt, with G and C the real part and
the imaginary part over ω of the admittance matrix of the extracted instances at their
operating point at 2.43 GHz. The model holds the same device linear.

| Held linear | Transistors, G3 at rfout | Model, G3 at rfout | Transistors, IIP3 to rfd | Model, IIP3 to rfd |
|---|---|---|---|---|
| none | −0.163 +0.175j | −0.004 +0.380j | +10.17 dBm | +5.16 dBm |
| M1 | −0.221 −0.283j | +0.006 −0.070j | −1.40 dBm | −1.53 dBm |
| M2 | −0.214 +0.151j | −0.050 +0.387j | +6.64 dBm | +8.75 dBm |
| output device | +0.011 −0.023j | +0.021 −0.037j | +10.18 dBm | +7.99 dBm |

With M1 linear the cascode alone puts the core at −1.40 dBm to rfd in the transistors
and −1.53 dBm in the model, so the model's split between M1 and M2 holds. The cascode
alone is that poor in both, and M1's products cancel most of it, because the two carry
one current. With the output device linear the model's core is within 2.2 dB. The
output device's own share (the whole less the whole with it held linear) was
−0.025 + 0.417j in the model against −0.174 + 0.198j in the transistors, which is the
whole difference.

**The output stage alone.** lna_out was driven from an ideal two-tone source on rfd,
20 mV a tone, with vbo held at its operating point, and its G3 is given in V of rfout
per V³ of rfd (scratch decks of lna_out alone, tt).

| Tones | Device library | Transistors | Model, channel only | Model, with gate charge | Model, gate charge and internal gate |
|---|---|---|---|---|---|
| 240 and 280 MHz, 10 ps | kit | +0.141 +0.068j | +0.287 +0.089j | +0.103 +0.103j | |
| 2.43 and 2.47 GHz, 2 ps | kit | +0.042 +0.169j | +0.371 +0.334j | +0.194 +0.349j | +0.154 +0.215j |
| 2.43 and 2.47 GHz, 1 ps | kit | +0.029 +0.098j | | | |
| 2.43 and 2.47 GHz, 0.5 ps | kit | +0.025 +0.059j | | | |
| 2.43 and 2.47 GHz, 0.5 ps | no NQS, gate and substrate resistances at 1/1000 | +0.171 +0.342j | | +0.168 +0.320j | |

Two causes follow. First, the output device's gate sits behind the 2 pF coupling
capacitor, so its gate charge forms a nonlinear capacitive divider, which sets the
stage's in-phase G3 as much as the channel does, at any frequency. The model left the
gate charge out. Second, the kit's RF model (rfmode = 1) puts the channel behind a gate
resistance (about 11 Ω for the four output PCells), a substrate network and a
non-quasi-static channel charge (swnqs = 5). On a device with all three turned off in a
scratch copy of the model library, the model and the transistors agree, while on the
kit's device the transistors' G3 falls well below the model's. The model took the
channel's nonlinearity at the external gate and bulk.

**The fix.** The model carries the gate charge of every device whose gate is a signal
node (step 3 of the evaluation), and it drives each device's expansions with the
voltages at the internal gate and bulk nodes that the RF model adds (step 4,
`INTERNAL_NODES` in lna/sample.py). The non-quasi-static charge is not carried. The
steps, each at tt on the nominal sample (`signoff sim signoff/lna.toml trim
--corner tt --samples 0` and the agreement bench's figures formed from its waveforms as
above, extracted core):

| Model | Trimmed code (zero) | G3 of 2f1−f2 at code 15 | G3 of 2f2−f1 at code 15 | model_trimmed_code (dB) | model_rfd (dB) | Worst at codes 0 and 31 (dB) |
|---|---|---|---|---|---|---|
| Channel only, external nodes (first release) | 18 (17.98) | +0.187 +0.412j | +0.240 +0.124j | 1.83 at code 18 | | 1.56 |
| Gate charge | 15 (15.47) | +0.030 +0.405j | +0.105 +0.170j | 5.61 | 3.64 | 1.24 |
| Gate charge, internal gate | 15 (15.44) | +0.028 +0.330j | +0.067 +0.114j | 3.81 | 1.92 | 1.08 |
| Gate charge, internal gate and bulk | 15 (14.57) | −0.028 +0.244j | −0.015 +0.066j | 0.91 | 1.39 | 0.80 |
| Transistors (4 ps, −30 dBm) | 15 | +0.012 +0.200j | +0.011 +0.031j | | | |

The first row's figures come from the first release's agreement bench in the run of
`make datasheet-rows` (rectangular window, −30 dBm). The gate charge moved
the in-phase null three codes down onto the transistors', and the transistors' trimmed
IIP3 there is +0.62 dBm against −0.43 dBm at code 18 (worse of −40 and −30 dBm, 2 ps).
With the gate charge alone, though, the model's quadrature stayed at twice the
transistors' and its trimmed IIP3 read 5.6 dB low. The internal gate and then the
internal bulk each took more than a third of the excess quadrature off, and every
agreement row of the first release was then met.

**Still open.** The drain and source charges (the junctions and the channel's
partition) moved the trimmed G3 by less than 0.04 A/V³ and are not carried. The model
still leaves out the non-quasi-static channel charge and every term above third order,
and its in-phase G3 is 15 to 20% steeper against the code than the transistors'. The
2 ps step of the reference two-tone is itself 0.01 to 0.03 A/V³ short of the 1 ps
quadrature at code 15 (see Two input powers).

## Model check on mismatch samples and held temperatures

The agreement rows compare the model with the transistors on the nominal sample at 27 C
alone. `make model-check` compares them at the trimmed code on cases that no row covers:
samples 1 and 2 of the sign-off draw (the default seed), samples 1 and 2 of a second
fixed draw (`MODEL_CHECK_SEED` in the Makefile, 7, whose samples signoff numbers 70001
and 70002), and the nominal sample at −40 and 85 C with the code trimmed at 1.2 V and
27 C and held. Each case runs the agreement bench with `--trimmed-only`, which trims on
the model and runs only the fine two-tones at the trimmed code, at −40 and −30 dBm. The
check gates nothing, and a case outside 2 dB stays in the table as a miss. Before the
model carried the gate charge at the internal nodes, it read 1.7 to 2.0 dB low on
2f1−f2 where the trim lands, with its in-phase null about three codes above the
transistors' and its quadrature twice theirs (Design review, W1).

Three `signoff sim` runs go side by side, one for each draw and one for the held
temperatures, each with one ngspice process at a time, so at most three run at once. A
case takes one model trim and two fine two-tones one after the other. `signoff sim`
runs no single mismatch sample (`--samples` takes 0 or 2 or more), so a draw always has
at least two.

The model and the transistor two-tone read one sample's mismatch from separate decks,
so both must draw it alike. A scratch op at code 16 of the model's deck and of the
two-tone deck of sample 70002 (seed 7, tt, extracted core) put vb, rfd, rfs, vbn, vbp
and the pair's gates and drain within 0.1 µV of each other, while the same two-tone deck
put the pair's drain 50 mV apart on samples 70001 and 70002.

<!-- begin generated by benches/model_check.py -->
This section is generated by `make model-check` (benches/model_check.py), so edit the generator and not this section. Every figure comes from the extracted layout of lna_core (capacitance only) with the schematics of lna_bias, lna_out, lna_coil, lna_ctrl, in these runs of `signoff sim` on benches/model_check.toml, which adds benches check_sample and check_held to the sign-off configuration:

    signoff sim benches/model_check.toml check_sample --corner tt -j 1 --samples 2 --out build/model_check/seed_default
    signoff sim benches/model_check.toml check_sample --corner tt -j 1 --samples 2 --seed 7 --out build/model_check/seed_7
    signoff sim benches/model_check.toml check_held --corner tt -j 1 --at temp=-40,85 --out build/model_check/held

Each run trims on the model at 1.2 V and 27 C and holds that code at its own temperature, and the transistor figure of each product is the worse of the −40 and −30 dBm fine two-tones (2 ps step, Hann window), as row model_trimmed_code takes it. 6 of 6 cases are within 2 dB at rfout on both products.

IIP3 at rfout (dBm, difference in dB):

| Case | Code (zero) | Product | Model | Transistors, −40 dBm | Transistors, −30 dBm | Transistors, worse | Difference | Within 2 dB |
|---|---|---|---|---|---|---|---|---|
| Sample 1 (default seed) | 23 (23.44) | 2f1−f2 | +1.93 | +1.19 | +0.06 | +0.06 | 1.86 | within |
| Sample 1 (default seed) | 23 (23.44) | 2f2−f1 | −1.17 | −0.75 | −1.62 | −1.62 | 0.45 | within |
| Sample 2 (default seed) | 27 (26.91) | 2f1−f2 | +3.69 | +3.01 | +2.37 | +2.37 | 1.32 | within |
| Sample 2 (default seed) | 27 (26.91) | 2f2−f1 | −1.25 | −0.82 | −1.53 | −1.53 | 0.28 | within |
| Sample 70001 (seed 7) | 31 (37.01, clipped) | 2f1−f2 | +2.29 | +1.62 | +0.96 | +0.96 | 1.34 | within |
| Sample 70001 (seed 7) | 31 (37.01, clipped) | 2f2−f1 | −1.40 | −1.03 | −1.73 | −1.73 | 0.33 | within |
| Sample 70002 (seed 7) | 14 (14.46) | 2f1−f2 | +3.42 | +3.24 | +2.81 | +2.81 | 0.62 | within |
| Sample 70002 (seed 7) | 14 (14.46) | 2f2−f1 | −0.38 | +0.01 | −0.66 | −0.66 | 0.28 | within |
| Nominal sample at −40 C | 21 (21.05) | 2f1−f2 | +1.05 | +1.34 | +0.27 | +0.27 | 0.78 | within |
| Nominal sample at −40 C | 21 (21.05) | 2f2−f1 | −2.19 | −1.92 | −2.43 | −2.43 | 0.24 | within |
| Nominal sample at 85 C | 21 (21.05) | 2f1−f2 | +4.75 | +4.44 | +4.30 | +4.30 | 0.44 | within |
| Nominal sample at 85 C | 21 (21.05) | 2f2−f1 | −0.45 | +0.15 | −0.62 | −0.62 | 0.18 | within |

IIP3 to rfd from the same runs:

| Case | Code (zero) | Product | Model | Transistors, −40 dBm | Transistors, −30 dBm | Transistors, worse | Difference | Within 2 dB |
|---|---|---|---|---|---|---|---|---|
| Sample 1 (default seed) | 23 (23.44) | 2f1−f2 | +8.20 | +7.80 | +7.59 | +7.59 | 0.61 | within |
| Sample 1 (default seed) | 23 (23.44) | 2f2−f1 | +5.39 | +6.38 | +4.69 | +4.69 | 0.70 | within |
| Sample 2 (default seed) | 27 (26.91) | 2f1−f2 | +6.85 | +7.48 | +9.59 | +7.48 | 0.63 | within |
| Sample 2 (default seed) | 27 (26.91) | 2f2−f1 | +5.40 | +6.98 | +5.44 | +5.44 | 0.04 | within |
| Sample 70001 (seed 7) | 31 (37.01, clipped) | 2f1−f2 | +6.51 | +6.97 | +8.97 | +6.97 | 0.46 | within |
| Sample 70001 (seed 7) | 31 (37.01, clipped) | 2f2−f1 | +4.98 | +6.22 | +4.86 | +4.86 | 0.12 | within |
| Sample 70002 (seed 7) | 14 (14.46) | 2f1−f2 | +7.49 | +6.13 | +5.61 | +5.61 | 1.88 | within |
| Sample 70002 (seed 7) | 14 (14.46) | 2f2−f1 | +5.92 | +5.62 | +4.51 | +4.51 | 1.41 | within |
| Nominal sample at −40 C | 21 (21.05) | 2f1−f2 | +4.26 | +4.02 | +3.59 | +3.59 | 0.67 | within |
| Nominal sample at −40 C | 21 (21.05) | 2f2−f1 | +3.25 | +3.31 | +2.55 | +2.55 | 0.70 | within |
| Nominal sample at 85 C | 21 (21.05) | 2f1−f2 | +5.66 | +6.45 | +8.00 | +6.45 | 0.79 | within |
| Nominal sample at 85 C | 21 (21.05) | 2f2−f1 | +5.37 | +7.03 | +6.42 | +6.42 | 1.05 | within |

G3 at the trimmed code (A/V³ of load current, in-phase plus j quadrature). The model, which is third order, has one G3 at both powers:

| Case | Product | Model | Transistors, −40 dBm | Transistors, −30 dBm |
|---|---|---|---|---|
| Sample 1 (default seed) | 2f1−f2 | +0.004 +0.192j | +0.028 +0.226j | −0.140 +0.259j |
| Sample 1 (default seed) | 2f2−f1 | +0.069 +0.369j | +0.073 +0.331j | −0.056 +0.411j |
| Sample 2 (default seed) | 2f1−f2 | +0.001 +0.134j | +0.015 +0.156j | −0.077 +0.164j |
| Sample 2 (default seed) | 2f2−f1 | +0.040 +0.399j | +0.018 +0.361j | −0.038 +0.424j |
| Sample 70001 (seed 7) | 2f1−f2 | +0.043 +0.176j | +0.057 +0.203j | −0.088 +0.229j |
| Sample 70001 (seed 7) | 2f2−f1 | +0.098 +0.394j | +0.087 +0.361j | −0.019 +0.436j |
| Sample 70002 (seed 7) | 2f1−f2 | +0.003 +0.131j | +0.007 +0.137j | −0.053 +0.142j |
| Sample 70002 (seed 7) | 2f2−f1 | +0.038 +0.299j | +0.014 +0.275j | −0.024 +0.320j |
| Nominal sample at −40 C | 2f1−f2 | −0.238 +0.087j | −0.207 +0.117j | −0.263 +0.148j |
| Nominal sample at −40 C | 2f2−f1 | −0.188 +0.476j | −0.194 +0.439j | −0.209 +0.496j |
| Nominal sample at 85 C | 2f1−f2 | +0.032 +0.088j | +0.036 +0.093j | −0.046 +0.092j |
| Nominal sample at 85 C | 2f2−f1 | +0.053 +0.290j | +0.025 +0.256j | −0.032 +0.305j |

No case is outside 2 dB at rfout.
<!-- end generated by benches/model_check.py -->

The miss list under the tables gives what each run shows of a case outside 2 dB: the
power that set the transistors' figure, the difference against the other power alone,
and both G3 at the setting power. The model's known gaps are those of "Still open"
above (the non-quasi-static channel charge and every term above third order), and the
transistors' in-phase G3 at −30 dBm carries a fifth-order part that the model cannot
follow (On the complementary pair, "The error at the fit codes is fifth order").

## Noise and S-parameters

The noise bench runs `.noise` and lna/noise.py reports every source's share of F−1,
summed by block, with the part that no printed source holds. The stability bench
runs `.sp`, and lna/sparam.py reads the S-parameters into scikit-rf, writes a
Touchstone file of each code into its run folder and computes μ.

## Planted fault

tests/faults/fixed_units_off.patch wires the gate of the switch above the K = 28 fixed
units of the input replica to pdb instead of pd, so the replica carries only the
code-weighted units. The layout is drawn again from the patched schematic, and row
trim_found must fail.

On the third version the trim bench on a patched copy with the layout drawn again
(`make extracted`, then `signoff sim signoff/lna.toml trim --corner tt --samples 0` on
commit a49b66e, extracted core) found G3 positive at all three fit codes, returned code
31 clipped with the straight line's zero at 32.09, and printed trim_failed = 1, so row
trim_found fails.

With the complementary pair, the model's internal nodes and gate charge, the trim bench
on a patched copy with the layout drawn again (`make extracted`, then `signoff sim
signoff/lna.toml trim --corner tt --samples 0`, extracted core) put the parabola's zero
at code 34.9, clipped the trim to code 31 and printed trim_failed = 1, so row trim_found
fails, in a run of 4 minutes 55 s on a loaded machine. Run again on the present
netlists, the same run put the zero at code 33.84 and printed trim_failed = 1 in 86 s,
against 170 s with three `.ac` runs a source and a capacitance grid for each copy, both
on a machine shared with other runs. The faulted run still evaluates the clipped code
and the two variants, ten evaluations in all, because the same bench feeds the other
rows.

On the first release a version of the fault that switched off only the input replica's
fixed units still met row iip3_mismatch, because the output branch, not M1, placed the
null, so the first release's fault switched off the output branch's floor as well.
