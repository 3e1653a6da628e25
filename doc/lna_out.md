# LNA output stage (lna_out)

The output stage buffers the cascode drain node rfd onto the mixer gate. It contains the trim parts of the rfd tank, a coupling capacitor, one common-source NMOS with a resistor load and an output DC block, and the replica that biases that NMOS from the bias DAC. The load coil Ld is not part of the block; it is the top-level instance `Xld rfd vdd lna_coil l=2.5n q=10`.

The output device is biased at its own third-order null, where Gm3 = (1/6) d3Ids/dVgs3 crosses zero. Its current follows the DAC code through the replica, so the code that production trim picks for the whole amplifier also moves the output device along with the process corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfd | in | Cascode drain, the resonant node of the first stage |
| rfout | out | To the mixer gate (150 fF in parallel with 5 kOhm) |
| vbo | in | Bias current from the DAC, 3.25 uA x (20 + code), zero while disabled |
| vdd | supply | 1.2 V nominal |
| vss | supply | Ground |

## Devices

| Instance | Device | Size | Value | Purpose |
|---|---|---|---|---|
| Xrp | rppd | w 4u, l 1.8u | 134 Ohm | rfd shunt, sets abs(Z(rfd)) near 100 Ohm together with the coil loss |
| Xct | cap_cmim | 31u x 32.2u | 1.50 pF | rfd tuning, resonance at 2.45 GHz |
| Xcc | cap_cmim | 30u x 30u | 1.35 pF | Coupling from rfd to the output gate |
| Xmo | sg13_lv_nmos | w 28u (14 x 2u), l 0.13u | 1.49 mA at code 14 | Output device |
| Xrl | rppd | w 4u, l 1.5u | 115 Ohm | Drain load |
| Xcb | cap_cmim | 30u x 30u | 1.35 pF | Output DC block |
| Xmr | sg13_lv_nmos | w 2u (1 finger), l 0.13u | ratio 1:14 | Bias replica diode |
| Xrs | rppd | w 0.5u, l 88u | 45 kOhm | Bleed from vbo to vss |
| Xrb | rppd | w 0.5u, l 20u | 10 kOhm | Feeds the replica gate voltage to the output gate |

Xrp and Xct return to vdd. Xrp must, because rfd sits at vdd through Ld and a shunt to vss would draw about 9 mA. Xct is placed on vdd as well, so the circulating tank current closes through Ld, Xct and Xrp locally instead of through the supply decoupling and the ground return. Both are single devices and can be retuned at integration. The tank was tuned with Ld as a 2.5 nH coil with its series loss of 3.85 Ohm to vdd, and with the cascode drain as a current source with 0.12 pF to ground.

Note that the kit device is used with rfmode=0. The RF variant (rfmode=1) needs psp103_nqs.osdi, which the project's .spiceinit does not load.

## Bias and tracking

The replica diode Xmr is one 2 um finger of the 14-finger output device. Its gate voltage reaches the output gate through Xrb, which carries no DC current, so the two devices share Vgs. The bleed resistor Xrs takes about 15 uA (Vgs / 45 kOhm) out of the DAC current before it reaches the replica, and the output device then runs at its Vds of about 1.03 V, which raises its current about 11% above the 1:14 ratio through DIBL. Together these put the output device on its tt null at code 14. For a current that differs from the expected one, use

    I(Xmo) = 14 x 1.11 x (I(vbo) - Vgs / 45 kOhm),   Vgs = 0.69 V

The bleed also helps the ss corner, whose null lies at a lower density than the DAC current alone would reach. While the macro is disabled the DAC current is zero and Xrs pulls vbo and the output gate to vss, so the output device is off (0.9 nA drawn from vdd at tt).

## Third-order null

The null is found by benches/out_g3.sp. It sweeps Vgs of a device of the same geometry with Vds held at vdd - 0.17 V (the load drop at code 14, tt), takes Gm3 from the third derivative of Ids, and prints the current density at the first falling zero crossing above 10 uA/um as `null_ua_per_um`. The device densities below are the operating point of lna_out at the code each corner is expected to use, and the residual g3/gm is read from the same sweep at that density.

| Corner | Code | Null (uA/um) | gm/Id at null (1/V) | Device current (mA) | Device density (uA/um) | Residual g3/gm (1/V^2) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 14 | 52.9 | 7.25 | 1.490 | 53.2 | -0.014 |
| ss, 1.08 V, 85 C | 6 | 34.3 | 7.87 | 1.091 | 39.0 | -0.356 |
| ff, 1.32 V, -40 C | 24 | 78.3 | 6.75 | 1.976 | 70.6 | +0.177 |

The null moves by a factor of 2.3 from ss to ff while the DAC current moves by 1.7, so the output device cannot sit on its null at every corner. The bleed was chosen to put tt on the null and split the remaining error between ss (above its null) and ff (below it).

## Small-signal figures

The rfd figures come from a testbench with Ld modelled as `L1 rfd x 2.5n` and `R1 x vdd 3.85`, 0.12 pF from rfd to ground, and a unit AC current into rfd. The load at rfout is 150 fF in parallel with 5 kOhm. Passives follow the corner (typ, wcs, bcs).

| Corner | Resonance of rfd (GHz) | abs(Z(rfd)) at 2.45 GHz (Ohm) | Gain rfd to rfout at 2.45 GHz (dB) |
|---|---|---|---|
| tt | 2.451 | 98.2 | -0.21 |
| ss | 2.349 | 101.9 | -1.80 |
| ff | 2.567 | 89.8 | +1.14 |

The resonance shift at ss and ff comes from the MIM capacitance corners (and the 0.12 pF estimate of the cascode drain), not from lna_out itself.

The noise resistance was taken from .noise at 2.45 GHz with rfd driven by an ideal voltage source referenced to vdd, so it contains only the noise of the stage after rfd. The second column is the same figure with the current-driven rfd testbench above, where the thermal noise of the tank (Xrp and the coil loss) is included.

| Corner | Stage noise resistance at rfd (Ohm) | Including the rfd tank (Ohm) |
|---|---|---|
| tt | 167 | 263 |
| ss | 245 | 340 |
| ff | 118 | 206 |

The target of 100 Ohm is not met. At 1.49 mA and gm/Id = 7.25 the transconductance is 10.8 mS, so the channel noise of the output device alone refers to about 95 Ohm at rfd, and the 115 Ohm load adds 1/(gm^2 RL), about 70 Ohm. A larger load reduces the second part but raises the drain swing, which degrades the IIP3 faster than it improves the noise (see the load trade below).

## Two-tone linearity

The two-tone testbench drives rfd with two series voltage sources of equal amplitude at 2.43 and 2.47 GHz, referenced to vdd, and loads rfout as above. The transient runs to 120 ns with a 1 ps step limit and reltol 1e-4. The waveforms are resampled on a 10 ps grid and the window from 20 to 120 ns is transformed on exact 10 MHz bins. The complex third-order coefficient a3/a1 is the IM3 phasor at 2.41 GHz, divided by the gain at 2.41 GHz (extrapolated from the two fundamentals) and by (3/4) A^3, referred to the input phasors. The IIP3 amplitude is sqrt(4 / (3 abs(a3/a1))). The table uses 25 mV per tone, which lies within 3% of the 50 mV result.

| Corner | Code | a3/a1 at 2.41 GHz (1/V^2) | IIP3 at rfd (V peak) | IM3 phase against the fundamental | IIP3 from the 2.49 GHz product (V peak) |
|---|---|---|---|---|---|
| tt | 14 | -0.764 + 0.112j | 1.31 | 172 deg | 1.33 |
| ss | 6 | -0.922 + 0.089j | 1.20 | 174 deg | 1.21 |
| ff | 24 | -0.705 + 0.125j | 1.36 | 170 deg | 1.39 |

The IM3 product is nearly in anti-phase with the fundamental, so the stage is compressive and its G3 is almost purely in-phase (the quadrature part is 10 to 15% of the in-phase part at the lower product and under 2% at the upper one). The aim of 1.5 V peak at tt is not reached. The device itself is on its null at tt, and a bare device at the same current density, driven at its gate with its drain held at a fixed voltage, gives an a3/a1 within 0.2 1/V^2 of the DC sweep. The residual of about -0.75 1/V^2 therefore comes from the drain. The drain swing (about the rfd amplitude) acting through the Vds dependence of gm and g2 adds a compressive term that grows with the load.

At tt, the load and the bleed were traded as follows (25 to 50 mV per tone, stage noise resistance as above).

| Load | Bleed | Device density (uA/um) | Gain (dB) | a3/a1 (1/V^2) | IIP3 (V peak) | Noise resistance (Ohm) |
|---|---|---|---|---|---|---|
| 96 Ohm | 45 kOhm | 53.6 | -1.6 | -0.60 | 1.48 | 182 |
| 115 Ohm | 45 kOhm | 53.2 | -0.2 | -0.72 | 1.35 | 167 |
| 148 Ohm, Cb 0.39 pF | 45 kOhm | 52.5 | -0.2 | -0.97 | 1.17 | 154 |
| 115 Ohm | 26 kOhm | 47.8 | -0.8 | -0.49 | 1.63 | 185 |

Biasing the device about 10 uA/um below its own null cancels part of the drain term, at the cost of noise. Because production trim sets the code on the G3 zero of the whole amplifier, this residual of the output stage is also cancelled by the trim against the input device.

## Supply current

Taken at tt from the average of a 2 us transient (the last 100 ns), with rfd held at vdd. The total includes the DAC current that flows into vbo.

| Code | I(vbo) (uA) | Output device (mA) | Total from vdd (mA) |
|---|---|---|---|
| 14 | 110.5 | 1.490 | 1.600 |
| 31 | 165.75 | 2.206 | 2.371 |
| disabled | 0 | 0 | 0.0000009 |

The load carries 2.2 mA at code 31, about 0.55 mA per um of rppd width.
