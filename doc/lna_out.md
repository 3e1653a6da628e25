# Output stage

The output stage (`lna_out`, ip/lna_out.spice) takes the cascode drain node rfd to the
mixer gate. It is a transimpedance stage: a complementary NMOS and PMOS common-source
pair with its drains joined, and a feedback resistor Rfb that returns the output to rfd
through a DC block. For the same overall gain, rfd then swings by the output over the
stage's rfd-to-rfout gain, which the feedback raises, so the third-order products of the
three nonlinear loads on rfd (the cascode's drain, the pair's gates and the pair's drain
behind them) fall with the square of that swing at the input. The stage also holds rfd's
tuning capacitor beside the load coil Ld, the output DC block and the NMOS replica.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfd | in | Cascode drain, the first stage's output node |
| rfout | out | To the mixer gate (150 fF in parallel with 5 kOhm) |
| vbn | in | 91 uA from the DAC into the NMOS replica, apart from the code, zero while disabled |
| vdd, vss | supply | 1.08 to 1.32 V |

## Devices

| Instance | Device | Size | Value | Purpose |
|---|---|---|---|---|
| Xct | cap_cmim | 35u x 35u | 1.8 pF | Tunes rfd with Ld = 1.8 nH and the pair's gates |
| Xccn, Xccp | cap_cmim | 37u x 37u, 52u x 52u | 2 pF, 4 pF | Coupling from rfd to each gate |
| Xmn0 to Xmn4 | sg13_lv_nmos | 50 fingers of 2u, l 0.13u, five PCells | 100 um | NMOS of the pair |
| Xmp0 to Xmp9 | sg13_lv_pmos | 250 fingers of 2u, l 0.13u, ten PCells | 500 um | PMOS of the pair |
| Xrfb | rppd | w 4u, l 7.5u | about 500 Ohm | Shunt feedback from the output to rfd |
| Xcfb | cap_cmim | 37u x 37u | 2 pF | Blocks DC through Xrfb |
| Xrdc | rppd | w 0.5u, l 96u | 50 kOhm | Feeds the output's DC voltage to the PMOS gate |
| Xmrn | sg13_lv_nmos | 2 fingers of 2u | ratio 25 | NMOS replica diode |
| Xrbn | rppd | w 0.5u, l 20u | 10 kOhm | Feeds the replica's gate voltage to the NMOS gates |
| Xcb | cap_cmim | 45u x 45u | 3 pF | Output DC block |

Every transistor has the RF model (rfmode = 1). Xct returns to vdd, because rfd sits at
vdd through Ld.

## Bias and the DC loop

The NMOS carries 25 times its replica's 91 uA, apart from the code. The PMOS has no
replica of its own. Its gate follows the output through Xrdc at DC, so it carries the
NMOS's current and the output settles at vdd less the PMOS's V_SG, with both devices in
saturation down to 1.08 V. This is a slow loop: its pole, Xrdc against Xccp and the
PMOS gates, lies near 0.7 MHz, far below the 0.1 GHz where the stability row begins, and
at 2.45 GHz Xrdc is 50 kOhm beside the 500 Ohm of Rfb. The dc_loop bench
(benches/dc_loop.py) opens the loop with a 0 V source between the output and Xrdc in a
copy of the macro's netlist, injects a voltage there and takes the loop gain as
-V(output)/V(feed), which holds while the feed's impedance is far above the output's.
Row dc_loop_margin holds its phase margin to 45 degrees at every corner.

The stage's current does not follow the code (2.3898, 2.3896 and 2.3895 mA at codes 0,
16 and 31 at tt), and the output sits where the PMOS's V_SG puts it (startup bench of
CI's `signoff run signoff/lna.toml` on commit 00b0f44, extracted core with this stage as
a schematic). The dc_loop bench of the same run gives the bias loop's figures:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Stage current in the macro (mA) | 2.390 | 2.154 | 2.585 |
| Output's DC voltage (V) | 0.687 | 0.539 | 0.830 |
| Bias loop's gain at 1 kHz (dB) | 20.5 | 19.9 | 21.3 |
| Bias loop's unity-gain frequency (MHz) | 4.50 | 3.72 | 5.49 |
| Bias loop's phase margin (deg) | 91.3 | 91.9 | 90.8 |

The stage's start-up follows en through the replica and the loop's pole, and is part of
the startup row's 1.84, 2.20 and 1.53 us (same run). `make crossings` (doc/crossings.md)
shows the loop at the crossings, with a phase margin of 91.1 to 92.0 degrees, start-up
within 2.22 us and power-down isolation of at least 54.2 dB, 1.08 V included.

## Gain, loop gain and noise

The out_stage bench (benches/out_stage.sp, also `make out-stage`) runs the stage alone,
its replica fed 91 uA from an ideal source, rfd at vdd and the mixer load on rfout. It
shorts the output at 2.45 GHz through a 1 F capacitor with an ammeter, and takes copies
of Xrfb with Xcfb and of Xcb with the mixer load off the measured currents. It prints the
pair's transconductance gm, the admittance that the stage's own devices put on the
output, the open-loop gain gm over the output's whole admittance (devices, feedback
branch and load), and the loop gain, the open-loop gain times Z_rfd / (Z_rfd + Z_fb),
with Z_rfd from Ld (1.8 nH, Q 10) in parallel with the stage's own input. The cascode's
output resistance, far above both, is left out of Z_rfd.

| Figure, stage alone | tt | ss_hot | ff_cold |
|---|---|---|---|
| Current (mA) | 2.372 | 2.156 | 2.547 |
| Output's DC voltage (V) | 0.687 | 0.539 | 0.831 |
| gm (mS) | 48.8 | 43.2 | 55.0 |
| Output admittance of the devices (mS) | 5.37 + 7.13j | 4.71 + 7.13j | 6.23 + 7.16j |
| Open-loop gain | 4.03 | 3.73 | 4.28 |
| Loop gain at 2.45 GHz | 1.13 | 0.78 | 1.50 |

These come from `signoff sim signoff/lna.toml out_stage --corner tt,ss_hot,ff_cold` on
commit 152bbe2, with this stage as now. In the macro the stage's gain, rfout over rfd,
is 11.28, 10.59 and 11.79 dB, and the gain to rfd, A_rfd, 5.90, 5.45 and 6.29 dB at the
worst code (ac bench of CI's run). The second version's open-loop pair gave a stage gain
of 4.65 dB behind an A_rfd of 13.41 dB at tt, so rfd now swings 7.5 dB less for 0.9 dB
less overall gain.

The open-loop gain is bounded by the output admittance, which is about as large as
Rfb's, so the loop gain is near 1. A shunt coil that tunes out the output's capacitance
would raise it, but it is a fourth coil outside the core, and the IIP3 and noise budgets
are met without it, so it is not built.

Rfb sets the noise figure. Its noise current reaches the input through the first
stage's transconductance alone, and with a loop gain near 1 the part injected at the
output is hardly suppressed. The binding row is the noise figure at ss_hot and code 0.

At ss_hot and code 0 the stage holds 0.316 of F - 1 = 1.178: Rfb 0.126, the ten PMOS
PCells 0.118, the five NMOS PCells 0.062 and the rest 0.010 (noise bench of CI's run).
The noise figure is 3.38, 2.56 and 1.88 dB at ss_hot, tt and ff_cold. Rfb of about
500 Ohm was taken from that row. The review of the plan gave 4.01 dB at 400 Ohm and
3.82 dB at 600 Ohm there on the second version's core (Design review, Y2). More stage
current (3.3 mA) lowered the gain to rfd and raised the noise figure at ss_hot to
3.46 dB (Design failures, "Output stage cost at ss_hot"), so the 2.5 mW left in the
power budget at tt is not spent here.

## Linearity

At tt and the trimmed code 14 the model (trim bench of CI's run) puts the stage's own
IIP3 at rfd at +12.35 dBm in a 50 Ohm port, which is +4.86 dBm at the input with every
other device held linear, against +9.01 dBm for the whole. The NMOS alone gives +5.54
dBm and the PMOS alone +0.55 dBm. Holding the stage linear lowers the whole to +4.71 dBm
at tt and +3.27 dBm at ff_cold, because the stage's in-phase G3 cancels some of the
core's, so row output_cost reads -4.30 and -1.83 dB there. At ss_hot, where the code
chosen at 1.2 V and 27 C meets 1.08 V and 85 C, it reads 10.11 dB and stands in
signoff/pending (Design failures, "Output stage cost at ss_hot").

The stage no longer places the null. 5% more stage current moves the trim's zero by
-0.14 codes at tt, against -2.30 codes for 5% more M1 current (row null_follows_m1,
16.0, same run), and the model's trim lands on codes 8, 14 and 14 at ss_hot, tt and
ff_cold. The transistor two-tone gives +9.41, +3.65 and +4.93 dBm there, the worse of
-40 and -30 dBm a tone (twotone bench, same run). Over the model's 20 mismatch samples
with the code held at -40 and 85 C the worst is +6.88 dBm (trim bench of CI's run on
commit 5a8886f, whose drawn core adds substrate tap columns to the DAC).
