# Output stage

The output stage (`lna_out`, ip/lna_out.spice) takes the cascode drain node rfd to the
mixer gate. It holds the rfd load beside the load coil Ld, a complementary NMOS and
PMOS common-source pair with its drains joined, a drain load that sets the stage's
gain, the output DC block, and the two replicas that bias the pair from the DAC's
fixed branches.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfd | in | Cascode drain, the resonant node of the first stage |
| rfout | out | To the mixer gate (150 fF in parallel with 5 kOhm) |
| vbn | in | 91 uA from the DAC into the NMOS replica, apart from the code, zero while disabled |
| vbp | in | 91 uA into the DAC from the PMOS replica, apart from the code, zero while disabled |
| vdd, vss | supply | 1.08 to 1.32 V |

## Devices

| Instance | Device | Size | Value | Purpose |
|---|---|---|---|---|
| Xrp | rppd | w 4u, l 7.5u | about 500 Ohm | rfd shunt, sets A_rfd |
| Xct | cap_cmim | 47u x 47u | 3.3 pF | Tunes rfd with Ld = 1.2 nH and the pair's input |
| Xccn, Xccp | cap_cmim | 37u x 37u | 2 pF each | Coupling from rfd to each gate |
| Xmn0, Xmn1 | sg13_lv_nmos | 20 fingers of 2u, l 0.13u, two PCells | 0.94 mA at tt | NMOS of the pair |
| Xmp0 to Xmp9 | sg13_lv_pmos | 100 fingers of 2u, l 0.13u, ten PCells | 0.94 mA at tt | PMOS of the pair |
| Xrd | rppd | w 4u, l 1.8u | about 140 Ohm | Drain load, sets the gain |
| Xcd | cap_cmim | 52u x 52u | 4 pF | Blocks DC through Xrd |
| Xcb | cap_cmim | 45u x 45u | 3 pF | Output DC block |
| Xmrn | sg13_lv_nmos | 2 fingers of 2u | ratio 10 | NMOS replica diode |
| Xmrp | sg13_lv_pmos | 10 fingers of 2u | ratio 10 | PMOS replica diode |
| Xrbn, Xrbp | rppd | w 0.5u, l 20u | 10 kOhm each | Feed each replica's gate voltage to its RF gate |

Every transistor has the RF model (rfmode = 1). Xrp and Xct return to vdd, because rfd
sits at vdd through Ld. The pair's drain voltage is set by the two devices alone, since
Xcd blocks DC through the load, so each device carries ten times its replica's current
with its drain wherever the two currents agree.

## Operating point and gain

The NMOS and PMOS share one current, so their second-order currents cancel at the
joined drains, and the f2 - f1 and f1 + f2 products that mixed back through the first
release's capacitive drain load are largely gone. The figures come from CI's `signoff
run signoff/lna.toml` (extracted core with merged fingers, this stage as a schematic):
the ac and startup benches in the macro, and the out_stage bench (benches/out_stage.sp,
also `make out-stage`), which runs the stage alone on ideal 91 uA branches into the
mixer load and takes a copy of Xrp and Xct off its admittance on rfd.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Pair current in the macro, codes 0 to 31 (mA) | 0.941 | 0.883 | 0.996 |
| Drain voltage in the macro (V) | 0.66 | 0.58 | 0.74 |
| Gain to rfd, A_rfd, worst code (dB) | 13.41 | 10.39 | 15.47 |
| Gain to rfout, worst code (dB) | 18.07 | 14.70 | 20.47 |
| Stage gain in the macro (dB) | 4.65 | 4.30 | 5.00 |
| Pair current alone (mA) | 0.934 | 0.882 | 0.983 |
| Stage gain alone (dB) | 4.69 | 4.39 | 5.00 |
| Pair's shunt on rfd alone (Ohm, in parallel with fF) | 489, 458 | 498, 440 | 477, 477 |

The pair's current does not follow the code (0.94063, 0.94059 and 0.94056 mA at codes
0, 16 and 31 at tt). The stage's gain is 1.7. A gain of 2.7 (a 2u by 4u drain load at
2.3 mA) made the pair strongly compressive, see Design failures, "Output pair at 2.3
mA". The pair's shunt on rfd stays under the second version's 1 kOhm (row rfd_shunt, in
signoff/pending): Miller feedback through the gate-drain capacitance into the lagging
drain, and the RF model's gate resistance (Design failures, "Pair's shunt on rfd").
Xrp and Xct are sized with that shunt in place.

## Noise

At ss_hot and code 0, where the noise figure is worst, the stage holds 0.653 of F - 1 =
1.506 (noise bench, same run): the ten PMOS PCells 0.271, the two NMOS PCells 0.163,
the drain load 0.123, the rfd shunt 0.079 and the rest 0.017. The noise figure is
3.99, 2.75 and 2.00 dB at ss_hot, tt and ff_cold. The stage's noise referred to the
input falls as 1/A_rfd^2, and its third-order products referred to the input grow as
A_rfd^2, so A_rfd is a trade of noise against linearity. Raising Xrp from 406 to about
500 Ohm lowered the noise figure at tt from 2.83 to 2.75 dB and cost 0.36 dB of IIP3
at tt (Design failures, "IIP3 budget of 0 dBm with the pair").

## Linearity

At tt and the trimmed code 21 the model (trim bench, same run) puts A_rfd at 15.32 dB
and the stage's own IIP3 at rfd at +14.03 dBm in a 50 Ohm port, which is -1.29 dBm at
the input with every other device held linear, against -0.86 dBm for the whole. The
NMOS alone gives -2.88 dBm and the PMOS alone -9.00 dBm, so their products cancel in
part, and holding the pair linear raises the whole to +7.88 dBm: the pair sets the
trimmed IIP3 (row output_cost, 8.74 dB at tt, 11.75 at ss_hot and 12.38 at ff_cold).
The quadrature part of its G3, which the trim cannot null, is larger on the upper
product, which sets the IIP3 at every corner. The transistor two-tone gives +5.79,
+6.57 and +4.88 dBm to rfd at tt, ss_hot and ff_cold (worse of -40 and -30 dBm).

The pair's in-phase G3 changes fast with its current and with the process. Near its
own zero, 5% more current moves the pair's in-phase G3/G1 by about 0.15 per V^2 at rfd
(a scratch bench of the stage alone, fed by an ideal linear transconductance into the
rfd tank), which is A_rfd^2 times more at the input. In the model, 5% more pair current
moves the trim's zero by -11.94 codes at tt, and 5% more M1 current by -3.07 codes (row
null_follows_m1, 0.26). At a fixed current the pair is compressive at ss and expansive
at ff, so the trim clips to code 0 at ss_hot and to code 31 at ff_cold (Design
failures, "Trim clips at ss_hot and ff_cold", and "Output stage off the trim" for the
attempts and the analysis).
