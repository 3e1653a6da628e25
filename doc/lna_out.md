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
| Xrp | rppd | w 4u, l 6u | 406 Ohm | rfd shunt |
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
release's capacitive drain load are largely gone. The figures come from `signoff sim
signoff/lna.toml ac noise startup --corner tt,ss_hot,ff_cold` (extracted core with merged
fingers, this stage as a schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Pair current at code 16 (mA) | 0.94 | 0.88 | 1.00 |
| Drain voltage at code 16 (V) | 0.66 | 0.58 | 0.74 |
| Gain to rfd, A_rfd, worst code (dB) | 13.11 | 10.22 | 15.02 |
| Gain to rfout, worst code (dB) | 17.76 | 14.53 | 20.03 |
| Stage gain (dB) | 4.65 | 4.31 | 5.01 |

The pair's current does not follow the code (0.94063, 0.94059 and 0.94056 mA at codes
0, 16 and 31 at tt). The stage's gain is 1.7. A gain of 2.7 (a 2u by 4u drain load at 2.3 mA) made the pair strongly
compressive, see Design failures, "Output pair at 2.3 mA".

## Noise

At ss_hot and code 0, where the noise figure is worst, the stage holds 0.70 of F - 1 =
1.55 (noise bench, same run): the two NMOS PCells 0.17, the ten PMOS PCells 0.28, the
drain load 0.13 and the rfd shunt 0.10. The noise figure is 4.07, 2.83 and 2.06 dB at
ss_hot, tt and ff_cold. The stage's noise referred to the input falls as 1/A_rfd^2, and
its third-order products referred to the input grow as A_rfd^2, so A_rfd is a trade of
noise against linearity.

## Linearity

In the whole macro at tt, 1.2 V and 27 C (scratch two-tones on the deck of the twotone
bench at codes 2, 15 and 28 with v(rfd) written as well, extracted core, 4 ps step,
-30 dBm a tone), the pair's own third-order product referred to the input is -2.7 +
5.4j per V^2 at code 15, which is an IIP3 at rfd of about 2.5 V, against about 1.7 V
for the first release's stage. The core's own product at rfd is 1.9 - 0.0j per V^2 at
the same code. The quadrature part, which the trim cannot null, is set by the pair,
and it is larger on the upper product (2f2 - f1), so the upper product sets the IIP3:
+3.9 dBm on the lower and -0.5 dBm on the upper product at code 15.

The pair's in-phase G3 still changes fast with its current and with the process. Near
its own zero, 5% more current moves the pair's in-phase G3/G1 by about 0.15 per V^2 at
rfd (a scratch bench of the stage alone, fed by an ideal linear transconductance into
the rfd tank), which is about 4 per V^2 at the input. The whole circuit's in-phase
G3/G1 falls by about 0.4 per V^2 a code near the tt null in the two-tones above, so 5%
more current in M1, about 2.5 codes, moves it by about 1 per V^2. The trim therefore finds the whole circuit's null, not M1's, and the
null codes at 1.2 V and 27 C lie near 0.5, 13 and 33 at ss, tt and ff in those
scratch runs, because the pair is compressive at ss and expansive at ff at a fixed
current. See Design failures, "Output stage off the trim", for the three attempts and
the analysis.
