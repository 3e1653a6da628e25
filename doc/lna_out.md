# Output stage

The output stage (`lna_out`, ip/lna_out.spice) takes the cascode drain node rfd to the
mixer gate. It holds the rfd load that sits beside the load coil Ld, a coupling
capacitor, one undegenerated common-source NMOS with an rppd load, the output DC
block, and the replica that biases the output device from the DAC's vbo branch.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfd | in | Cascode drain, the resonant node of the first stage |
| rfout | out | To the mixer gate (150 fF in parallel with 5 kOhm) |
| vbo | in | Bias current from the DAC, 5.36 uA x (34 + code), zero while disabled |
| vdd, vss | supply | 1.08 to 1.32 V |

## Devices

| Instance | Device | Size | Value | Purpose |
|---|---|---|---|---|
| Xrp | rppd | w 4u, l 6u | 406 Ohm | rfd shunt, about 130 Ohm at rfd with Ld's loss |
| Xct | cap_cmim | 47u x 47u | 3.3 pF | Tunes rfd to 2.45 GHz with Ld = 1.2 nH |
| Xcc | cap_cmim | 37u x 37u | 2 pF | Coupling from rfd to the output gate |
| Xmo | sg13_lv_nmos | 60 fingers of 2u, l 0.13u | 2.9 mA at code 14 | Output device |
| Xrl | rppd | w 8u, l 1.5u | 57 Ohm | Drain load |
| Xcb | cap_cmim | 45u x 45u | 3 pF | Output DC block |
| Xmr | sg13_lv_nmos | 6 fingers of 2u, l 0.13u | ratio 10 | Bias replica diode |
| Xrs | rppd | w 0.5u, l 52u | 27 kOhm | Bleed from vbo to vss, holds the gate low while disabled |
| Xrb | rppd | w 0.5u, l 20u | 10 kOhm | Feeds the replica's gate voltage to the output gate |

Xrp and Xct return to vdd, because rfd sits at vdd through Ld and a shunt to vss
would draw DC current.

## Bias point

The output device's own third-order null (where Gm3 = (1/6) d3Ids/dVgs3 crosses zero)
is found by benches/out_g3.sp, which sweeps Vgs of one output finger with V_DS held at
vdd - 0.17 V. The figures below come from `make out-g3`, which runs that deck through `signoff sim`
at the three corners (schematic).

| Corner | Null density (uA/um) | Vgs at the null (V) | gm/Id at the null (1/V) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 52.9 | 0.688 | 7.25 |
| ss, 1.08 V, 85 C | 34.3 | 0.670 | 7.87 |
| ff, 1.32 V, -40 C | 78.3 | 0.709 | 6.75 |

The device is not placed on this null. In the whole circuit its drain swing adds a
compressive third-order term, and its own expansive g3 below the null offsets it. At
120 um it runs at 18 to 31 uA/um from code 0 to code 31 (2.1 to 3.8 mA at tt, see
Bias currents) and at about 26 uA/um at the tt trim code. A 160 um device gave a
noise figure about 0.07 dB lower at ss_hot (noise bench), but its larger g2 mixed more
of M1's second harmonic on rfd into the output. The quadrature IM3, which the trim
cannot null, then took the IIP3 at tt down to -2.49 dBm (twotone bench, see Design
failures, Wider output device).

The whole circuit's null follows this device's current much more than M1's, so the
output branch has its own floor of 34 steps and a step of 5.36 uA a code. The floor
places the trim codes of the three processes at 7, 18 and 23 (twotone bench). The step keeps the
current at code 31 at 1.77 times that at code 0, which row out_tracking holds above
1.5 (startup bench, `signoff sim signoff/lna.toml startup --corner tt`, schematic).
The floor also sets the noise of this stage at code 0, where it is largest. At ss_hot
and code 0 the device and its load hold 0.40 of the amplifier's F-1 of 1.50 (noise
bench, schematic).
