# Bias currents

The 20 uA reference at pin iref sets every bias current through the DAC (lna_dac in
ip/lna_dac.spice). The input replica receives I_u x (K + code) with I_u = 6.5 uA and
K = 28, so the span from code 0 to code 31 is 59/28 = 2.11:1. M1 carries about N = 8
times the replica current, from about 1.49 mA at code 0 to 2.96 mA at code 31 in the
macro at tt. The trim code moves only M1. The output stage gets one fixed branch, apart
from the code: vbn sources 91 uA into its NMOS replica, and the PMOS carries the NMOS's
current. Every branch is off while en is low.

The input replica (two of M1's fingers) sits under a copy of two of the cascode's
fingers, and its gate is taken from the copy's drain. Its drain then follows M1's
drain, vdd less a cascode V_GS, at 1.08 V as well (see Design failures, "Replica V_DS
at the low supply").

## M1's null and the trim range

The figures of this section come from the second version (K = 36) and locate M1's own
null, which the DAC's range must reach with 3 sigma of mismatch at every process. The
third version's null is under the next heading.

The trim must land on the in-phase G3 null of the degenerated core, M1 with its
cascode. You find that null on transistors from the core's own drain current, so that
the output stage does not enter. The figures below come from scratch copies of the
deck that the twotone bench builds (`signoff sim signoff/lna.toml twotone --corner
tt`), with a 0 V probe in the core's rfd lead and the probe's current written beside
v(rfd). Each is a two-tone at -30 dBm a tone with the 4 ps step, at 1.2 V and 27 C on
the corner's process and passives, on the extracted core with merged fingers. G3 is
taken on the fundamental's phase (lna.trim.complex_g3), and the null is the zero of a
parabola through three codes. The scratch decks are not kept in the project.

On the first release's DAC (codes 0, 16 and 31, M1 from 2.0 to 3.0 mA) the core's
null lies at these currents:

| Process | M1 at the null, 2f1-f2 (mA) | M1 at the null, 2f2-f1 (mA) |
|---|---|---|
| ss | 2.13 | 2.15 |
| tt | 2.64 | 2.60 |
| ff | 3.01 | 2.91 |

The ff null sits 1.41 times the ss null. The replica-to-M1 ratio has a sigma of about
3.9% with the two-finger replica, so the input branch needs 1.41 x 1.117/0.883 = 1.79:1
to reach both with 3 sigma to spare. K = 36 gives 1.86:1, and the 6.5 uA unit (two of
the reference's units) places the tt null mid-range. A four-finger replica would lower
the sigma to about 3.1% and the span needed to 1.70:1, which would raise M1's current
at code 0 by about 2% at the same spare. It was not taken, because it doubles the
replica current, about 0.43 mA more at code 31.

The same decks on the new DAC give the null codes below, with M1's current at each
code read from the source coil:

| Process | Codes run | M1 at those codes (mA) | Null code, 2f1-f2 | Null code, 2f2-f1 | M1 at the null (mA) |
|---|---|---|---|---|---|
| ss | 1, 6, 12 | 1.909, 2.148, 2.433 | 5.5 | 5.9 | 2.13 |
| tt | 8, 15, 22 | 2.292, 2.622, 2.950 | 15.1 | 14.6 | 2.63 |
| ff | 14, 21, 28 | 2.655, 2.980, 3.304 | 21.3 | 19.0 | 2.99 |

These decks carried the first release's output stage, with its bias from an ideal
source of 5.36 uA x (34 + code). A sample whose replica ratio is 14.1% high still
finds the ss null at code 0, and one whose ratio is 13.0% low finds the ff null at code
31, so 3.6 and 3.3 sigma stay free at the two ends.

The core's in-phase G3 (2f1-f2) falls by 0.018 A/V^3 a code at the tt null, from
+0.151 at code 8 to -0.100 at code 22, against 0.010 A/V^3 a code at the null (code
20) on the first release's DAC, so the trim has about 1.7 times the authority over the
same error in G3.

With the output pair in its place, one deck a process at codes 15, 6 and 21 gave the
core an in-phase G3 of +0.011, -0.005 and -0.017 A/V^3 at tt, ss and ff (2f1-f2). With
the slope of each process that puts the null codes at 15.6, 5.8 and 19.9, so the pair
moves the core's null by 1.4 codes at most, and 3.8 sigma stay free at each end. At
3 sigma the null codes then run from about 1.1 (ss) to 28.3 (ff). These figures hold M1's own
null on transistors. The whole circuit's null follows the output pair, and the codes
that the model's trim gives over mismatch at each process, with the sigma left free at
each end, are under Mismatch.

## The whole circuit's null on the third version

The trim lands on the whole circuit's in-phase G3 null, which on the third version
lies below M1's own: the transimpedance stage loads rfd with about 100 Ohm, and the
cascode's G3 is no longer small against M1's. With K = 36 the model's trim put the
zero at -0.38, 6.69 and 7.06 at ss, tt and ff on the nominal sample (Design failures,
"Whole circuit's null low with the first transimpedance stage"). K = 28 moves it up by
about 8 codes at the same unit, to 7.84, 13.68 and 13.81 (trim bench of `make
trim-spread`, nominal samples, 1.2 V and 27 C, extracted core). 5% more M1 current moves
the zero by about -2.2 to -2.6 codes, and 5% more output-stage current by only -0.12 to
-0.14 codes (row null_follows_m1, trim bench of `signoff sim signoff/lna.toml trim`), so
the trim now follows M1. The fit codes stay at 1, 15 and 29, and bracket the zero at
every process with the mismatch spread below.

## Core currents

The core's own row, bias_tracking, runs benches/core_dc.sp on the extracted core, with
rfs at ground, rfd at vdd, vbn into a copy of the output stage's NMOS replica and iref at
20 uA. It gives -3.95, -1.52 and -6.52% at tt, ss_hot and ff_cold (CI's `signoff run
signoff/lna_core.toml` on commit 00b0f44).

In the macro M1 carries a few per cent less than N x I_u x (K + code) at the higher
codes, because the source coil's series resistance degenerates it and the DAC's unit
finger gives about 2% less than its ideal (below). The startup bench gives M1's current
at codes 0, 16 and 31 against that formula, and the output stage's current, which stays
within 0.02% of its code-0 value (startup bench of CI's `signoff run signoff/lna.toml`
on commit 00b0f44, extracted core):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| M1 at codes 0, 16, 31 (mA) | 1.486, 2.247, 2.957 | 1.428, 2.202, 2.919 | 1.574, 2.341, 3.045 |
| Against the formula | 1.020, 0.982, 0.964 | 0.981, 0.963, 0.952 | 1.081, 1.023, 0.993 |
| Output stage at every code (mA) | 2.390 | 2.154 | 2.585 |

## DAC output currents

The figures come from benches/dac_dc.sp (`signoff sim signoff/lna.toml dac_dc --corner
tt,ss_hot,ff_cold` on commit 41e42d4, extracted core, also `make dac`), which loads irep
with the replica's two fingers and vbn with an NMOS diode, and steps the code. The ideal
irep values are 182.0, 286.0 and 383.5 uA, and the ideal vbn value 91 uA.

| Figure | tt, 1.2 V, 27 C | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|
| irep at code 0 (uA) | 179.3 | 178.3 | 180.0 |
| irep at code 16 (uA) | 281.5 | 279.7 | 282.7 |
| irep at code 31 (uA) | 377.2 | 374.7 | 378.8 |
| vbn at codes 0 and 31 (uA) | 91.7 | 90.9 | 92.5 |
| Supply at code 31 (uA) | 495.1 | 491.6 | 497.6 |
| Supply with en low (uA) | 0.0027 | 0.0082 | 0.0032 |

irep runs 1.5 to 2.1% under its ideal and vbn 0.8% over it, so a 16 um unit finger
gives about 2% less than two of the reference's 8 um fingers.

## Noise at the bottom code

Less current at code 0 raises the noise figure at ss_hot and code 0, the binding row.
K = 28 takes M1 from 1.87 to 1.49 mA at code 0 at tt, which cost 0.25 dB at tt and
0.35 dB at ss_hot on the first transimpedance stage, and the larger load coil won most
of it back (Design failures, "Noise figure at tt with the re-centred DAC"). The noise
bench gives 3.38 dB at ss_hot and code 0 against the specification's 4.5 dB and the
budget of 4.2 dB, and 2.56 and 1.88 dB at tt and ff_cold, each the worst of codes 0, 16
and 31 (CI's `signoff run signoff/lna.toml` on commit 00b0f44, extracted core).

## Mismatch

The trim's fit codes are 1, 15 and 29 (lna/trim.py). Over the 20 mismatch samples at tt
in CI's run the model's trim lands on codes 11 to 16, with none clipped (trim bench of
CI's `signoff run signoff/lna.toml` on commit 5a8886f, extracted core).

Over 20 fixed-seed mismatch samples at each process, at 1.2 V and 27 C with the passives
of the process's locked corner, the model's trim on the extracted core gives the codes
below (`make trim-spread SAMPLES=20 PROCESSES='tt ss ff'` on commit 46b9c56, recorded in
Trim code spread). The sigma free at each end is the distance from the mean code to code
0 or 31 over the sigma. A clipped sample is one whose model G3 has one sign at every fit
code, and a failed one is one whose G3 rises through zero.

| Process | Mean code | Sigma | Codes | Clipped | Failed | Sigma free to code 0 | Sigma free to code 31 |
|---|---|---|---|---|---|---|---|
| tt | 13.40 | 1.50 | 10 to 15 | 0 | 0 | 8.9 | 11.7 |
| ss | 7.55 | 1.47 | 4 to 9 | 0 | 0 | 5.1 | 16.0 |
| ff | 13.50 | 1.61 | 10 to 16 | 0 | 0 | 8.4 | 10.9 |

No sample clips or fails, and the narrowest end, 5.1 sigma to code 0 at ss, holds more
than the 3 sigma that the range was set for. The spread of about 1.5 codes is the input
replica's mismatch, since the output stage moves the zero by only about 0.14 codes for
5% of its current.

## DAC structure

The reference current enters a self-cascoded NMOS diode and is mirrored 4:3 into a
PMOS reference of eight unit fingers (8 um by 4 um, 3.25 uA each). The 4/3 ratio also
makes up for the current that the source's 1 MOhm takes from the pin. The input branch
is built of 16 um by 4 um fingers of 6.5 uA, and vbn of 28 fingers of the reference's
own size, all from the same gate line. Each weight is one PMOS device of several
fingers with its own PMOS switch on the vdd side, at the same width per microamp as
the reference's switch. The K = 28 fixed units and vbn are switched by pd, and bit i
by dac_bn[i]. The reference branch carries the same kind of switch, so the switch drop
cancels.

While en is low, pdb cuts the NMOS leg of the PMOS reference and pulls the PMOS gate
line to vdd, and pd opens the PMOS switches, so only leakage remains. The iref pin
stays sunk by its NMOS diode.

The control logic (lna_ctrl, ip/lna_ctrl.spice) is one sg13g2_inv_1, two sg13g2_inv_2
(for pdb and pd) and five sg13g2_nand2_1 that gate each trim bit with en.
