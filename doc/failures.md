# Design failures

Each entry gives what failed, the cause and the fix. Figures are from the schematic
(transistors with estimated wire loads) at tt unless a corner is named. They come
from the bench named in the entry, run with `signoff sim` on the design as it stood
then, or from a scratch copy of a bench where the entry says so. Scratch decks are
not kept in the project.

## Input device noise with narrow fingers

M1 drawn as 96 fingers of 1 um gave a noise figure of 3.41 dB for the core alone
(scratch .noise deck of the core with ideal bias, rfd as output), against 2.51 dB
with 16 fingers of 6 um. The RF model of sg13_lv_nmos adds substrate resistances
(rbulko and rwello scale with ng/w), and their noise grew faster than the gate
resistance's fell. M1 and the cascode now use 16 fingers of 6 um, and the replica
is one finger of the same width.

## Trim range of the first DAC

With K = 20 and I_u = 6.5 uA, as first planned, the whole-circuit trim landed at
code 3 at tt and clipped to code 0 at ss_hot (twotone bench). Code 0 also set the
worst noise figure, 4.51 dB (noise bench), because it starved both M1 and the
output stage at 0.6 of the null current. The two-tone trims put the ss null about
22% below tt, less than the hand estimate. K is now 34 units of 3.25 uA, which
spans about 0.74 to 1.41 of the tt null current and brings the worst-code noise
figure down.

## Quadrature IM3 from the rfd tank

After the trim nulled the in-phase G3, the IIP3 at tt was still -2.76 dBm
(twotone bench, code 3). A scratch copy of the bench's deck that also wrote rfd
showed the core at +7 dBm to rfd, and an output IM3 almost wholly in quadrature
with the fundamental (G3/G1 of -0.03 + 6.2j per V^2). M1's
second harmonic develops a voltage on the rfd tank, which was about -j21 Ohm at
4.9 GHz with Ld = 2.5 nH, and the output device's g2 mixes it back to 2f1-f2. The
trim cannot null a quadrature term. Ld is now 1.2 nH with 3.3 pF, which halves the
tank's impedance at 2f. The quadrature term fell to 4.0j in the same scratch deck,
and the IIP3 after trim rose to -0.77 dBm (twotone bench).

## Cascode on the output device

A cascode was tried on the output device to hold its drain still. The IIP3 after
trim fell to -3.47 dBm and the gain at code 0 to 9.5 dB (twotone and ac benches),
because the lower V_DS of the output device moved its current and its third-order
null. The cascode was not kept.

## Output device on its own null

With the output device at its own Gm3 null (53 uA/um), its drain swing still made
it compressive, and the whole-circuit null moved down to code 3 at tt, leaving no
range below it for ss and mismatch. The device is now twice as wide at the same
current (26 uA/um). There its own g3 is expansive and offsets the drain-swing
compression, the tt trim code moved to 12, and gm rose, which raised the worst-code
gain from 11.4 to 13.5 dB and lowered the worst-code noise figure from 4.18 to
3.84 dB.

## Replica V_DS at the low supply

At ss_hot M1 ran 11 to 16% under N times the replica current (startup bench,
m1_formula_ratio 0.89, 0.86 and 0.84 at codes 0, 16 and 31), because the diode
replica sat at V_DS = V_GS, about 0.62 V, while M1 sat near 0.44 V under its
cascode. A cascode copy with its gate on vdd cannot sit under a diode-connected
replica, so the replica's gate is now taken from the drain of a cascode copy of two
of M2's fingers. The replica's drain then sits at vdd less a cascode V_GS, 0.40 V
against M1's 0.44 V at ss_hot and code 0 (scratch transient of the whole macro). The
ratio is now 0.98, 0.98 and 0.97 at ss_hot and 1.01, 0.99 and 0.98 at tt (startup
bench). Kept.

## Output bias floor with the first output device

The output branch got a fixed floor of 43 steps of 5.36 uA with one step a code, which
raised the output device from 1.7 to 2.5 mA at code 0, and Xrp went from 213 to
406 Ohm. The noise figure at ss_hot and code 0 fell from 5.01 to 4.19 dB (noise bench),
but the in-phase G3 at tt was compressive at every fit code (-0.33, -1.05 and
-1.89 A/V^3 at codes 4, 14 and 24), so the trim clipped at code 0 and the IIP3 was
-2.21 dBm (twotone bench, tt). The extra output current made the output device less
expansive, and its drain swing compression took over. Dropped.

## Rfd shunt

With the floor above, Xrp of 212, 342, 406 and 536 Ohm (4 um wide, 3, 5, 6 and 8 um
long) gave 4.60, 4.27, 4.19 and 4.09 dB at ss_hot and code 0 (noise bench). The gain
to rfd rises with Xrp, and so does the quadrature IM3. With the 160 um output device
below, a scratch copy of the twotone deck at tt and code 17 gave a quadrature G3 of
18.4 per V^2 of the fundamental at 277 Ohm against 20.4 at 406 Ohm, which is 0.45 dB of
IIP3 for 0.18 dB of noise figure at ss_hot (noise bench). Xrp stays at 406 Ohm.

## Wider output device

The output device went from 84 to 160 um at the same current, with a 57 Ohm drain
load (Xrl 8 um wide), K = 60 steps of 3.9 uA and an output floor of 37 steps. The
noise figure at ss_hot and code 0 was 4.04 dB (noise bench), and the trims landed at
codes 17, 8 and 22 at tt, ss and ff. The IIP3 was -2.49 dBm at tt, only 0.5 dB above
the limit, and -2.94 dBm at ff_cold (twotone bench). The quadrature term of the lower
product set both, and scratch copies of the twotone deck at tt put it at 20.4, 18.5 and
17.2 per V^2 of the fundamental for devices of 160, 120 and 100 um, each at its own null.
The wider device's larger g2 mixes more of M1's second harmonic on rfd. The device is
now 120 um, and K = 64 with Rg at 20 kOhm recovered the noise: 3.98 dB at ss_hot
(noise bench) and -1.54 dBm at tt (twotone bench).

## Lower drain load

Xrl at 45 Ohm (10 um wide) lowered the quadrature term by about 10% at its null, but
the in-phase G3 then fell by only 0.047 A/V^3 a code at tt against 0.061 at 57 Ohm
(scratch copies of the twotone deck, 120 um device, K = 64). The nulls spread from
code 6.1 at ss to 25.6 at ff, which leaves less than 3 sigma of codes above the ff null.
Dropped.

## Input DAC range

The review asked for a lower K, which would center the nulls but take M1's current
down at code 0. Scratch copies of the twotone deck with one replica narrowed by 5%
showed that the null hardly follows M1: 5% more M1 current moves it by 0.0, -0.1 and
-0.3 codes at ss, tt and ff, and 5% more output current by -2.2, -2.6 and -2.8 codes.
The output floor therefore places the nulls, and K sets M1's current for noise. With
K = 42 steps of 4.875 uA (1.67 mA at code 0) the noise figure at ss_hot and code 0
was 4.23 dB (noise bench, 160 um output device, floor 38). K = 60 steps of 3.9 uA
gave 4.03 dB at nearly the same code-31 current. K is now 64 steps of 3.9 uA.

## Transient time with the extracted core

The first extracted core simulated 511 devices, because the extraction gives every
finger its own device and the DAC's switches and NMOS mirror had one finger a unit.
The function bench then took 15.5 minutes at tt against about one minute on the
schematic, and one coarse two-tone took 7 minutes (`signoff sim`, extracted). Three
changes brought it down. The switches and the NMOS mirror now have a few wide fingers
(324 devices), since they carry only DC and their current ratios stay the same. The
transient benches solve with KLU, which took a 20 ns run of the function deck from 69
to 42 s (scratch copy of the extracted deck). The fine two-tone at the trimmed code
uses a 2 ps step. At tt and code 18 on the schematic, scratch copies of the twotone
deck gave IIP3 -1.56 dBm at 1 ps and -1.48 dBm at 2 ps on the lower product, and +2.29
and +2.20 dBm on the upper. The 20-sample trim spread runs on the schematic core,
because on the extracted core it would need about 30 core-hours.

## Quadrature IM3 at the trimmed code

At tt and code 18 the lower product's G3 is almost wholly in quadrature. Scratch
copies of the twotone deck (schematic, 2 ps step) that also wrote rfd and the output
gate give H3/G1 of 1.4 + 0.6j per V^2 at rfd, an IIP3 of +9.5 dBm for the core alone,
but -1.7 + 18.7j at rfout, so the output stage makes nearly all of the quadrature.
Its drain carries 14.6 mV at the difference frequency and 13.1 mV at the sum against
91.7 mV of fundamental at rfout, so the output device's second-order products are
large, and they mix back through its capacitive drain load. With the mixer gate's
150 fF removed the quadrature fell to 13.1j and the lower IIP3 rose to 0.0 dBm. With
0.22 pF more on the drain it rose to 25.2j and the IIP3 fell to -2.78 dBm. The
narrower output devices tried above lower it only a little (18.5 to 17.2 from 120 to
100 um) at a cost in noise. This sets the trimmed IIP3 at tt, and the +3 dBm stretch
goal is not reached. It needs the drain's capacitance tuned out, which takes a fourth
coil that the architecture does not have, or an output stage whose even-order
products cancel, such as a complementary NMOS and PMOS pair. Neither was tried.

## Start-up bench at the slow and cold crossing

At ss, 1.08 V and -40 C the startup bench on the extracted core stopped with
"Timestep too small" at 0.96 us, on the supply's branch current, while en was still
low (`make crossings`). Without KLU its first transient at code 31 runs through and
gives a start-up time of 2.33 us and 7.49 mW (`signoff sim benches/crossings.toml
startup --corner ss_cold`, extracted), so the bench now runs without KLU. Its loop
over codes 0, 16 and 31, which reruns the transient after `alterparam` and `reset`,
still stops at 0.96 us at every code. Scratch copies of that loop stopped at the same
time with rshunt at 1e12 Ohm, with gmin at 1e-15 and with KLU.

The cause was the `reset` itself: it drops every option given by the `option`
command, so the loop ran with the trapezoidal method and the default abstol. The
options now sit in a `.options` card of the deck, and the whole bench runs through
at the slow and cold crossing: 2.33 us, 7.49 mW and an output tracking ratio of
1.84 (`signoff sim benches/crossings.toml startup --corner ss_cold`, extracted).

## Noise figure on the drawn PCells

Simulated finger by finger, as Magic extracts it, the core looked quieter than it is
drawn, because the RF model adds its 40 Ohm gate offset and its substrate resistances
once per instance. With the fingers merged back into the drawn PCells
(layout/merge_fingers.py), the RF model on the output device and its replica, and the
floorplan's wire loads, the noise figure at ss_hot and code 0 was 4.02 dB (noise
bench). These first figures come from a scratch merge that grouped M1's and M2's
fingers by their terminals into PCells of the drawn size, since the layout merge was
written at the same time. They were taken in three steps.

| Step | Output device | M1 | NF at ss_hot, code 0 (dB) |
|---|---|---|---|
| 1 | one PCell of 60 fingers | two PCells of 8 | 4.02 |
| 1 | two PCells of 30 | two PCells of 8 | 3.84 |
| 1 | four PCells of 15 | two PCells of 8 | 3.74 |
| 1 | six PCells of 10 | two PCells of 8 | 3.70 |
| 2 | four PCells of 15 | four PCells of 4 | 3.62 |
| 2 | four PCells of 15 | eight PCells of 2 | 3.70 |

The output device's share of F-1 was 0.42 as one PCell, against 0.17 without the RF
model, because its gate offset then sits on rfd. It is now four PCells of 15 fingers,
since six gave only 0.04 dB more. M1 is drawn as four PCells of four fingers
(INPUT_ROW_FINGERS in layout/lna_core.py). Eight PCells of two fingers were worse,
because the model adds charge length below three fingers.

In step 3 the match was centred again (next entry). On the drawn layout, with both gate
bars and M1 as four PCells, the merged netlist gives 2.75, 3.81 and 2.13 dB at tt,
ss_hot and ff_cold (`signoff sim signoff/lna.toml ac noise stability startup function
--corner tt,ss_hot,ff_cold`, extracted core with merged fingers).

## Input match on the drawn PCells

With the merged core, the wire loads and the wire inductance of 0.07 nH in the rfs lead,
S11 was -14.0, -19.8 and -10.0 dB at tt, ss_hot and ff_cold with Lg at 8.7 nH (ac bench,
scratch merge). Zin showed a real part of 43 to 64 Ohm over the corners and codes, close
to centred, but the reactance ran from -1 to +5 Ohm at ss_hot and from -35 to -19 Ohm at
ff_cold across the band, so the resonance sat too high. A larger Lg shifts both corners
together.

| Lg (nH) | tt (dB) | ss_hot (dB) | ff_cold (dB) |
|---|---|---|---|
| 8.7 | -14.0 | -19.8 | -10.0 |
| 9.3 | -17.9 | -16.0 | -12.0 |
| 9.4 | -18.7 | -15.3 | -12.3 |
| 9.6 | -20.2 | -13.9 | -13.0 |

Lg is now 9.4 nH, which costs about 0.1 dB of noise figure at ss_hot in its loss. On the
drawn layout with the layout merge, S11 is -20.1, -13.3 and -14.1 dB (run named in the
entry above), because the second gate bar and the smaller M1 PCells moved the match
towards ff.

## Model fault at the nominal sample

The DAC fault with its fixed units off was aimed at row iip3_mismatch, which reruns the
model on 20 samples. On the nominal sample alone, before this design's changes, it
gave a trimmed IIP3 of -4.21 dBm at code 4, which passes a -5 dBm row, and its faulted
layout failed LVS, because the pd net then reached a single gate and its port label
was placed past the end of its short track. With the label kept on the track, the
model's G3 at the nominal sample rises through zero at code 0.98, so the trim stops
with a sign error, and a crash is not a catch. The trim bench now prints trim_failed = 1
for a sign error or a clipped code, and row trim_found holds it to 0 at the nominal tt
sample. The faulted copy fails it (`signoff sim signoff/lna.toml trim --corner tt
--samples 0`, extracted core with merged fingers), in one run of about 2 minutes.

## Model trimmed three codes above the transistors' null

The first release's model put the in-phase null near code 18 at tt, while the
transistors' lay near code 15, and its quadrature G3 at the trimmed code was twice
theirs (agreement bench). The model expanded each device's channel at its external
terminals and left out every charge. Transistor two-tones with one device replaced by
its linear admittance showed that the output device's share made the whole difference
(see Model, "Model against transistors at the trimmed code"). Its gate charge against
the 2 pF coupling capacitor is a nonlinear capacitive divider, and the kit's RF model
puts its channel behind a gate resistance and a substrate network. The model now
carries each gate charge and takes the gate and bulk voltages at the RF model's internal
nodes, and it trims at code 15, within 0.91 dB of the transistors there.

The tries below did not help and were not kept.

| Try | Result (model at tt, code 18 unless named) | Why it was dropped |
|---|---|---|
| Channel fit over ±20 mV of gate and source and ±50 mV of drain, polynomial order 5 and 4 | The output device's third-order gate term came out as +0.33 and −0.12 A/V³ on the two fits, against +0.075 over ±40 mV (order 5) and ±60 mV (order 6) | The DC solutions' own error swamps a third derivative over so short a span |
| Drain and source charges (junctions and channel partition) of every device | Moved the trimmed G3 by less than 0.04 A/V³ at rfout; M1's drain and M2's source charges moved the G3 to rfd by ±7 V/V³ and cancelled each other | Not worth four more `.ac` runs a code |
| Transistors with the non-quasi-static charge off (swnqs = 0 in a scratch copy of the model library) | G3 at rfout −0.172 + 0.142j against −0.163 + 0.175j, and the model at +0.380j | The non-quasi-static charge does not make the model's excess quadrature |
| Gate charge alone, external gate and bulk | Trimmed at code 15, where the transistors' null lies, but read the trimmed IIP3 5.6 dB low (agreement bench's figures at tt) | The quadrature stayed at twice the transistors' until the internal nodes were taken |

The scratch output-stage runs first measured with the rectangular window and tones
that started at their peak. Both put a settling step on the coupling capacitors whose
leakage swamped the products (next entry).

## Settling tail in the two-tone window

At −40 dBm a tone a run with one tone showed 253 and 389 nV in the 2f1−f2 and 2f2−f1
bins of rfout at code 18, 17 to 22 dB below the products (scratch copy of the twotone
deck, extracted core). The signal's rectified DC steps onto the output and gate
coupling capacitors when the tones start and settles over 15 to 20 ns, and the
rectangular window leaks that tail into every bin. It moved the upper product's IIP3
at −40 dBm by 0.6 dB and at −30 dBm by up to 0.4 dB. lna/twotone.py now correlates
through a Hann window, which keeps every tone and product exact on its bin and lowers
the tail's leakage by 25 to 40 dB (see Model, "Two input powers").

## Model session loses the main circuit

The first trim bench with the netlist variants stopped with "No internal deck available"
at `alterparam` on the main circuit, after a variant circuit had been reset in the same
ngspice session (`signoff sim signoff/lna.toml trim --corner tt --samples 0`). The
variants are now trimmed after everything else that the bench runs on the main circuit.

## Two-tone step at the trimmed code

At tt and code 15 the fine two-tone at 2 ps reads the lower product's IIP3 0.5 dB above
the 1 ps run at −40 dBm and 0.2 dB above it at −30 dBm (+0.62 against +0.08 dBm, and
+0.82 against +0.58 dBm; scratch copies of the agreement bench's fine deck, extracted
core, Hann window). On the output stage alone, driven with 20 mV a tone on rfd, the
quadrature G3 fell from 0.169 to 0.098 and 0.059 V/V³ at 2, 1 and 0.5 ps, so small
products carry an error of the step that a run with one tone cannot show. Sign-off
keeps the 2 ps step, since 1 ps doubles the two-tone's time, so the trimmed IIP3 rows
read about 0.5 dB optimistic at tt.

## M1's null read from the rfd voltage

M1's own null was first read from the in-phase G3 of v(rfd), in scratch copies of the
twotone deck (first release's DAC at codes 0, 16 and 31, extracted core, 4 ps step, 1.2 V
and 27 C). That put the tt null at 2.82 mA on the lower product, and the upper product's
in-phase G3 did not cross zero between 2.06 and 2.95 mA. The output stage adds its own
IM3 to rfd, through its input and its gate-drain capacitance. With its devices replaced
by a linear 150 fF capacitor, the lower product's G3 of v(rfd) at tt and code 16 moved
from +10.8 + 0.5j to +6.9 - 8.1j V/V^3. A 0 V probe in the core's rfd lead gives the
core's drain current, which the output stage hardly reaches, and its in-phase G3 puts the
tt null at 2.64 mA on the lower product and 2.60 mA on the upper. The DAC is sized on
the probe's figures (see Bias currents).

## DAC bench at ff_cold with the pair's PMOS replica

With vbp loaded by a copy of the output pair's PMOS replica (20 um in ten fingers), the
DAC bench stopped with "Timestep too small" on node en at 60 us at ff_cold, as en fell
and vbp's switch opened. The figures measured before that point were printed, but those
of the disabled state read zero (`make dac`). The deck now sets abstol=1e-10, as the
startup bench does, and runs through at the three corners.

## Output pair at 2.3 mA

The first cut of the complementary pair carried 2.3 mA (NMOS 44 um, PMOS 132 um, 2u by
4u rppd drain load, ideal 104 uA bias sources in a scratch top level). The stage's gain
was 2.7, and the noise figure at ss_hot and code 0 fell from 3.81 to 3.50 dB (noise
bench). The pair was strongly compressive. Its whole-circuit G3 of the lower product at
tt was -1.32 + 0.66j, -1.91 + 0.77j and -2.41 + 0.90j A/V^3 at codes 0, 16 and 31
(scratch copies of the twotone deck with v(rfd) written, first release's DAC, 4 ps step,
at -36 dBm a tone because of a wrong amplitude in the scratch script, which leaves G3
unchanged), so no code came near a null and the IIP3 was about -5.7 dBm at code 0. The
drain swing compresses the pair, mainly through the drain voltage's effect on the
curvature of its transconductance (about 0.4 to 0.8 of g1 per V^3 in a Taylor fit of a
2 um finger at 0.6 V drain), which grows with the stage's gain. Dropped.

## Output pair near its own null

At 0.92 mA with the same devices and drain load, the pair's in-phase G3 came near zero at
tt, and the stage's gain was 1.8. The whole circuit's in-phase G3/G1 of the lower product
at tt was +8.6, +3.9 and +1.2 per V^2 at codes 0, 16 and 31, with a quadrature part of
about 16 per V^2 at every code, so the IIP3 was about -1 dBm whatever the code. At ss
(1.2 V, 27 C) the pair turned compressive, -1.1, -5.4 and -7.6 per V^2, so the ss null
fell below code 0 (scratch copies of the twotone deck, first release's DAC, 4 ps step).
The noise figure at ss_hot and code 0 was 3.84 dB, with 0.49 of F - 1 in the stage.
A wider PMOS lowered the quadrature part in a scratch bench of the stage alone (100
fingers of 2 um instead of 66: 0.30 against 0.45 per V^2 at rfd).

## Output pair with a wider PMOS

With the PMOS at 200 um in ten PCells and 1.04 mA, the pair was again compressive at
every process, by about -11 to -16 per V^2 at the input (whole-circuit in-phase G3/G1
from -2.2 to -14.4 per V^2 over codes 0 to 31 at tt, ss and ff, 1.2 V, 27 C, scratch
copies of the twotone deck, first release's DAC). At 0.94 mA (91 uA from each DAC
branch), which is the stage as built, the whole circuit's null lies near code 13 at tt,
but near 0.5 at ss and 33 at ff on the new DAC (whole-circuit in-phase G3/G1 of the
lower product at codes 2, 15 and 28: +5.9, -0.8 and -4.3 at tt, -1.35, -7.3 and -10.2
at ss, +10.7, +4.7 and +1.2 at ff, same scratch decks on the new DAC). The IIP3 at tt
and code 15 is +3.9 dBm on the lower and -0.5 dBm on the upper product. This is the
stage as built. It keeps every row of the specification met on the signed view, but
the trim does not find M1's null (next entry).

## Output stage off the trim

The trim cannot find M1's null while a common-source stage of this noise and power
follows the rfd voltage. The stage's in-phase G3/G1 at rfd changes by about 0.15 per V^2
for 5% more current near its own zero (scratch bench of the stage alone, fed by an ideal
linear transconductance into the rfd tank: +0.48, +0.33 and +0.18 per V^2 at 0.92, 0.96
and 1.01 mA, 90 Ohm load), and that is multiplied by A_rfd^2, about 26 at
tt, at the input. 5% more current in the pair therefore moves the whole circuit's
G3/G1 by about 4 per V^2, and 5% more in M1 by about 1 per V^2, so the null follows the
pair about four times more than M1. The pair's own G3 also moves with the process at a
fixed current, about +0.37 per V^2 at rfd from ss to ff, which puts the null codes at
ss and ff about 30 codes apart. The stage's noise referred to the input falls as
1/A_rfd^2, so a lower A_rfd buys linearity only with noise, and the product of the
stage's noise resistance and its G3/G1 at rfd was 23 to 42 Ohm per V^2 over the
variants below, about seven times what a 4.2 dB noise figure at ss_hot and a null that
follows M1 would need together.

Variants tried on the scratch bench of the stage alone, none better:

| Variant | Stage gain (dB) | In-phase and quadrature G3/G1 at rfd (per V^2) | Noise resistance (Ohm) |
|---|---|---|---|
| Pair, 0.92 mA, PMOS 132 um (near its own zero) | 5.0 | -0.09 + 0.50j | 93 |
| Pair, 0.92 mA, PMOS 220 um | 5.1 | 0.00 + 0.32j | 84 |
| Pair, 1.8 mA, NMOS 88 um, PMOS 352 um | 6.0 | +0.13 + 0.47j | 48 |
| Pair with 60 Ohm source resistors, 1.6 mA, 300 Ohm load | 5.5 | -2.19 + 0.27j | not run |
| Pair with 0.2 um channels, 1.15 mA | 5.2 | -1.26 + 0.33j | not run |
| Pair in strong inversion (NMOS 16 um, PMOS 48 um, 2.3 mA) | 5.3 | -5.66 + 0.53j | not run |
| Single NMOS with a tuned 8 nH drain coil (Q 10), 1.5 mA | 8.1 | +0.12 + 0.25j | 83 |

Source degeneration, longer channels and strong inversion all made the drain swing's
compression worse at the same gain. The single NMOS with a tuned drain coil removes the
capacitive drain load but needs a fourth coil, and its G3 moves with its current as
fast (+0.62 to -0.47 per V^2 from 1.0 to 1.5 mA with a 12 nH coil). The stage as built is the pair at
0.94 mA, and rows output_cost and null_follows_m1 stand in signoff/pending with their
best figures.

The third version replaces the pair's open-loop gain with shunt feedback through Rfb, so
A_rfd falls to 5 to 8 dB and the stage's G3 is multiplied by far less at the input. 5% more
stage current then moves the trim's zero by -0.13 codes at tt and 5% more M1 current by
-2.6 codes (row null_follows_m1, 16.0 in the trim bench of `signoff sim signoff/lna.toml
trim --corner tt`, extracted core), and row output_cost is met at tt and ff_cold (entry
"Output stage cost at ss_hot").

## Pair's shunt on rfd

The pair alone puts 489 Ohm in parallel with 458 fF on rfd at tt, where the second
version's plan asks for more than 1 kOhm (`signoff sim signoff/lna.toml out_stage
--corner tt`, the stage on ideal 91 uA branches into the mixer load, the admittance of a
copy of Xrp and Xct taken off). Most of it is Miller feedback through the pair's
gate-drain capacitance into a drain that lags: the joined drains carry the 200 um PMOS's
junction and, through Xcb, the mixer's 150 fF, about as much reactance as the 140 Ohm
drain load, so the gain of 1.7 has a large phase. The RF model's gate resistance gives
the rest (640 Ohm with rfmode = 0 in a scratch copy of the bench). Scratch copies of the
same bench at tt:

| Variant | Stage gain | Shunt on rfd (Ohm) |
|---|---|---|
| As built, Xrd l 1.8u | 1.72 | 489 |
| Xrd l 1.2u | 1.36 | 643 |
| Xrd l 0.9u | 1.15 | 762 |
| As built, Xcb and the mixer load removed | | 582 |

A shunt above 1 kOhm needs a stage gain below about 1, which returns the stage's noise to
the first release's share. Xrp (406 Ohm then, about 500 Ohm since the next
entry) and Xct were sized with the pair's shunt in place, so A_rfd and the rfd tuning
include it. CI's `signoff run signoff/lna.toml` with the 500 Ohm Xrp gives 489, 498 and
477 Ohm at tt, ss_hot and ff_cold. Row rfd_shunt stands in signoff/pending
with the as-built figure.

A transimpedance stage loads rfd through Rfb by design, so row rfd_shunt went with the
open-loop pair in the third version. Rows nf_budget and iip3_budget hold what it
protected (Design review, Y-rows and X5).

## IIP3 budget of 0 dBm with the pair

The second version's budget puts the IIP3 after trim at 0 dBm or more at every corner.
With the pair as built and the rfd shunt Xrp at 406 Ohm (w 4u, l 6u), the twotone
bench gave -0.09 dBm at -40 dBm and -0.74 dBm at -30 dBm a tone at tt, code 21, on the
upper product (`signoff sim signoff/lna.toml twotone --corner tt -j 4`, extracted core),
and the noise bench gave 2.83 dB at tt, over the 2.8 dB budget. Raising Xrp to about
500 Ohm (l 7.5u) raises the gain to rfd by about 0.3 dB. In a scratch copy of the
project at tt the noise figure fell to 2.75 dB and the IIP3 to -0.40 dBm at -40 dBm and
-1.10 dBm at -30 dBm, at the same code 21 (noise and twotone benches), and in the
project the noise figure at ss_hot and code 0, the binding row, fell from 4.07 to
3.99 dB (`signoff sim signoff/lna.toml ac noise --corner ss_hot,ff_cold -j 2`). The
500 Ohm shunt is built: it meets the 2.8 dB budget and widens the binding row's margin,
and the IIP3 budget is missed either way. The pair's earlier attempts on the IIP3
(entries "Output pair at 2.3 mA", "Output pair near its own null" and "Output pair
with a wider PMOS") reached about -5.7, -1 and -0.5 dBm at tt. The quadrature part of
the pair's G3, which the trim cannot null, sets the IIP3 at the trimmed code on the
upper product, and the model puts the whole at +8.0 dBm with the pair held linear
(section "On the complementary pair" of the Volterra model document). The budget stands
in signoff/pending through the project's row iip3_budget.

On the third version the twotone bench gives +9.33, +3.67 and +4.87 dBm at tt, ss_hot
and ff_cold, the worse of -40 and -30 dBm a tone (`signoff sim signoff/lna.toml twotone
--corner tt,ss_hot,ff_cold`, extracted core), so the budget is met.

## Trim authority at -30 dBm

Row trim_authority asks the model's in-phase G3 of 2f1-f2 to swing over codes 0 to 31
by at least 5 times its largest in-phase error against the transistors at the fit
codes. With the pair it reached 2.9 on fit codes 2, 15 and 28 and 2.8 on fit codes 1,
15 and 29 (agreement bench at tt, rfd shunt 406 Ohm, `signoff sim signoff/lna.toml
agreement --corner tt -j 4`). In the second run the model's G3 at codes 1, 15 and 29 was
+0.144, +0.029 and -0.026 A/V^3 against the transistors' +0.129, -0.009 and -0.093 at
-30 dBm a tone (4 ps step), so the largest error, 0.067 A/V^3, fell at code 29.

A scratch script ran the same transistor two-tones at -40 dBm a tone (4 ps step, the
trim header of the same tt run). There the transistors gave +0.153, +0.039 and -0.013
A/V^3 at codes 1, 15 and 29, within 0.013 A/V^3 of the model, which would put the ratio
near 14. The error at -30 dBm is therefore the transistors' fifth-order response, which
grows with the square of the tone and pulls their -30 dBm null down to about code 14,
while their small-signal null lies near code 25 and the model's near 21. A third-order
model cannot follow it, and the row's comparison at -30 dBm, where the trim's three IM3
values are taken, is kept as written. With the rfd shunt at about 500 Ohm, as built, CI's agreement
bench gives 2.36 (largest error 0.082 A/V^3 at code 29). The row stands in
signoff/pending with 2.9 as its best figure.

On the third version the transistors' products at -30 dBm follow the model much more
closely, because rfd swings 7 dB less, and the agreement bench gives 26.6 (largest
in-phase error 0.014 A/V^3 at the fit codes, `signoff sim signoff/lna.toml agreement
--corner tt`, extracted core), so the row is met.

## Trim clips at ss_hot and ff_cold

With the pair on its fixed bias the model's trim finds no zero inside the DAC's range
at ss_hot and ff_cold (trim bench of CI's `signoff run signoff/lna.toml`, nominal
sample, 1.2 V and 27 C on each process, extracted core). The model's in-phase G3 of
2f1-f2 at codes 1, 15 and 29 is -0.017, -0.128 and -0.191 A/V^3 at ss, so the
parabola's zero lies at -0.70 and the trim holds code 0, and +0.350, +0.303 and +0.315
A/V^3 at ff, which has no falling zero, so the trim holds code 31. At tt the same
figures are +0.151, +0.032 and -0.024 A/V^3, with the zero at 21.05. The whole
circuit's null follows the pair, which is compressive at ss and expansive at ff at a
fixed current, while M1's own null lies near codes 5.8, 15.6 and 19.9 (Bias currents,
M1's null and the trim range). The pair's mismatch moves it too: over the 20 mismatch
samples at tt in the same run the trim landed on codes 5 to 31, and one sample clipped
at 31. The twotone bench at the held codes still gave +1.52 dBm at ss_hot (code 0)
and -2.77 dBm at ff_cold (code 31), the worse of -40 and -30 dBm, which meets row iip3.

The attempts are those on the pair's own G3: the pair at 0.92, 1.04 and 0.94 mA with
132 and 200 um PMOS ("Output pair near its own null", "Output pair with a wider
PMOS", whose scratch two-tones put the nulls near codes 0.5, 13 and 33), and the seven
stage variants of "Output stage off the trim", none of which held the stage's G3 at
rfd still over process. A bias that follows the process could hold the pair near its
own zero: from the trim bench's shift at tt (5% more pair current moves the zero by
-11.9 codes, where G3 falls by about 0.006 A/V^3 a code), ff would need about 20%
more pair current and ss a few per cent less. That bias is not built. Row trim_inside
stands in signoff/pending.

The trim spread over 20 mismatch samples at each process (`make trim-spread SAMPLES=20
PROCESSES='tt ss ff'`, model on the extracted core, Trim code spread) shows the same
cause over mismatch. 16 samples at ss clip to code 0, 15 at ff clip to code 31 and 3
more at ff find no falling zero, and one sample at tt clips to 31, so the record misses
its aim of no clipped sample.

On the third version the stage no longer places the null, and with K = 28 the model's
trim lands on codes 8, 14 and 14 at ss, tt and ff on the nominal sample, with its 20
mismatch samples at tt on codes 10 to 15 (trim bench, `signoff sim signoff/lna.toml
trim`, extracted core). Row trim_inside is met at every corner.

## DAC bench at the fast and hot crossing

The first `make crossings` on the second version stopped at ff_hot (ff, 1.08 V, 85 C)
with "Timestep too small" on node en at 60 us in the DAC bench, as en fell in 10 ns and
vbp's switch opened, so its code-31 and disabled-state figures were not measured and the
record failed. The abstol of the ff_cold fix above did not reach this corner, and in
scratch copies of that run's deck neither rshunt=1e12 nor gmin=1e-11 got past the edge.
en now falls over 100 ns, with which the scratch copy ran through and gave the same
code-31 currents (429.10 uA into the input replica, 91.91 uA from vbp). The bench reads
only settled currents, so the edge changes no figure.

## Flow under a parallel make

The first `make datasheet` on the second version ran inside `make -j4`, and its rows
part failed at the flow bench. The stock flow's make inherited the calling make's job
flags through MAKEFLAGS and lost the order of its targets ("No rule to make target
2_1_floorplan.sdc"). flow/run.sh now starts the flow's make without MAKEFLAGS, MFLAGS
and MAKELEVEL. `signoff sim signoff/lna.toml flow` with MAKEFLAGS="-j4 -O" then gave
4.70 ns of setup slack, 4.26 ns of hold slack and no route violation, as in CI.

## Compression sweep of three powers

To keep `make datasheet` near an hour and a half, the one-tone sweep was cut to -30, -14
and -8 dBm. On the second version the gain at tt and ff_cold has fallen by 1.3 and
2.3 dB at -14 dBm already, so the datasheet's compression points there (-17.7 and
-23.0 dBm) are interpolated over 16 dB of a curve that falls faster than linearly and
lie below the true points (`make datasheet`, extracted core). The two-tone fundamentals
of the same run, 1.5 dB below linear at -20 dBm a tone at ff_cold, agree with that. The
datasheet says so beside the figures. A sweep with points between -24 and -14 dBm
would fix it and was not run.

## Whole circuit's null low with the first transimpedance stage

The first cut of the transimpedance stage (Rfb about 500 Ohm, Ld 1.2 nH with Ct 2.8 pF,
the DAC's fixed part K = 36) put the model's trim zero at -0.38, 6.69 and 7.06 on the
nominal sample at ss, tt and ff, 1.2 V and 27 C (`signoff sim signoff/lna.toml trim
--corner tt,ss_hot,ff_cold --samples 0`, extracted core). The zero at ss lies below
code 0, so mismatch samples there would clip. The stage's feedback loads rfd with about
100 Ohm, and the cascode's G3 (model, alone, -2.0 dBm at tt) is no longer small
against M1's, so the whole circuit's null sits 6 to 13 codes below M1's own. The transistor two-tone at
tt and code 7 gave +6.02 dBm, the worse of -40 and -30 dBm a tone (twotone bench).

K went from 36 to 28 fixed units, which keeps the 6.5 uA step and moves every null up by
about 8 codes. The twotone bench's model trim then landed on codes 8, 14 and 15 at
ss_hot, tt and ff_cold, with +4.51, +5.88 and +2.40 dBm from the transistor two-tones
at those codes (`signoff sim signoff/lna.toml twotone --corner tt,ss_hot,ff_cold`).

## Noise figure at tt with the re-centred DAC

K = 28 lowers M1's current at code 0 from 1.87 to 1.49 mA at tt, and the noise figure
at code 0 rose from 2.50 to 2.75 dB at tt, 0.05 dB inside its budget, and from 3.25 to
3.60 dB at ss_hot (`signoff sim signoff/lna.toml ac noise startup --corner
tt,ss_hot,ff_cold`). The load coil's loss was the second largest source at tt, 0.196
of F - 1 = 0.886, because its noise current on rfd reaches the input through the first
stage's transconductance alone, whatever rfd's impedance. A larger coil has a larger
parallel loss resistance at the same Q. Ld went from 1.2 to 1.8 nH with Ct from 2.8 to
1.8 pF, which gave 2.56 dB at tt and 3.37 dB at ss_hot, and raised the two-tone IIP3 to
+9.33, +3.67 and +4.87 dBm at tt, ss_hot and ff_cold at codes 14, 8 and 14 (same
benches). The coil grows from about 150 to about 180 um across (Floorplan).

## Output stage cost at ss_hot

Row output_cost asks the model's IIP3 with the output stage held linear to exceed the
whole model IIP3 by at most 1 dB. On the third version it reads -4.30 dB at tt and
-1.83 dB at ff_cold, and 10.11 dB at ss_hot (trim bench, `signoff sim signoff/lna.toml
trim --corner tt` and `--corner ss_hot,ff_cold --samples 0`, extracted core). At
ss_hot the code is trimmed at 1.2 V and 27 C and held at 1.08 V and 85 C. There the
whole circuit's in-phase G3 of 2f1-f2 is -0.073 A/V^3 and its quadrature -0.005 A/V^3,
the core's shift with supply and temperature leaves the core alone near its own null,
and the stage's G3 (model IIP3 +3.70 dBm alone, every other device linear) is most of
what remains. At tt and ff_cold quadrature sets the whole, and the stage's in-phase
part cancels some of the core's.

Attempts, each on the nominal sample at ss_hot and tt with the same DAC and core
(scratch copies of the project, trim bench, `--samples 0`):

| Variant | output_cost at ss_hot (dB) | at tt (dB) | Model IIP3 ss_hot / tt (dBm) | null_follows_m1 at tt |
|---|---|---|---|---|
| As built: NMOS 100 um, PMOS 500 um, 2.37 mA, Rfb 500 Ohm | 10.11 | -4.30 | +3.89 / +9.01 | 16.0 |
| Rfb about 400 Ohm | 9.78 | -4.96 | +4.20 / +9.62 | 15.1 |
| NMOS 140 um, PMOS 700 um, 3.3 mA | 4.96 | -5.82 | +4.72 / +12.29 | 20.0 |
| NMOS 140 um at the same current (replica 5.6 um) | 4.60 | -1.10 | +4.85 / +7.00 | 5.7 |

More current lowered the gain at ss_hot to 13.97 dB and raised the noise figure there
to 3.46 dB and the power at ff_cold to 9.45 mW, and the wider NMOS at the same current
cost 2 dB of the typical IIP3 and most of null_follows_m1 (ac, noise and startup
benches of the same copies). None reaches 1 dB, and every variant already meets the
IIP3 rows at ss_hot with about 4 dB to spare. The stage is built as in the first row,
and row output_cost stands in signoff/pending with 4.60 dB as its best figure.

## Latch-up reach of the self-cascode array

The NMOS self-cascode array (xmn_refc and xmn_mirc, fingers 32 um by 1 um) had a tap
strip only below it and the next row's strip above it, 41.2 um apart, so a band 1.2 um
high across the middle of all 16 fingers lay more than 20 um from any substrate tie
(rule LU.b, layout/latchup.py on `make layout`). signoff's DRC passed it, because the
kit's deck judges the rule on whole shapes of N+Activ and every finger reaches a strip
at its ends. The script now rings such a row with a ptap1 column at each end, joined to
both strips, and layout/latchup.py finds no part out of reach. Between
`signoff run signoff/lna_core.toml` on commits 77919b6 and 5a8886f the extraction
changed by less than 0.4 fF on iref and the DAC's mirror nets, and bias_tracking stayed
at -3.95, -1.52 and -6.52 %.
