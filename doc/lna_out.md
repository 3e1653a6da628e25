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

@@OPERATING@@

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

@@STAGE@@

The open-loop gain is bounded by the output admittance, which is about as large as
Rfb's, so the loop gain is near 1. A shunt coil that tunes out the output's capacitance
would raise it, but it is a fourth coil outside the core, and the IIP3 and noise budgets
are met without it, so it is not built.

Rfb sets the noise figure. Its noise current reaches the input through the first
stage's transconductance alone, and with a loop gain near 1 the part injected at the
output is hardly suppressed. The binding row is the noise figure at ss_hot and code 0.

@@NOISE@@

## Linearity

@@LINEARITY@@
