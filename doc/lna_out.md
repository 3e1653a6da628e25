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
| vbo | in | Bias current from the DAC, 2.44 uA x (34 + code), zero while disabled |
| vdd, vss | supply | 1.08 to 1.32 V |

## Devices

| Instance | Device | Size | Value | Purpose |
|---|---|---|---|---|
| Xrp | rppd | w 4u, l 3u | 213 Ohm | rfd shunt, about 100 Ohm at rfd with Ld's loss |
| Xct | cap_cmim | 47u x 47u | 3.3 pF | Tunes rfd to 2.45 GHz with Ld = 1.2 nH |
| Xcc | cap_cmim | 37u x 37u | 2 pF | Coupling from rfd to the output gate |
| Xmo | sg13_lv_nmos | 42 fingers of 2u, l 0.13u | 2.4 mA at code 14 | Output device |
| Xrl | rppd | w 6u, l 1.5u | 77 Ohm | Drain load |
| Xcb | cap_cmim | 45u x 45u | 3 pF | Output DC block |
| Xmr | sg13_lv_nmos | 2 fingers of 2u, l 0.13u | ratio 21 | Bias replica diode |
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
compressive third-order term, and with the device on its own null the whole
circuit's null moved down to code 3 at tt, leaving no trim range below it for the
slow corner. The device is therefore twice as wide as that null needs and runs at
about 29 uA/um at the tt trim code, where its own g3 is expansive and offsets the
drain-swing term. The trim then nulls the whole chain's in-phase G3, including what
remains of this stage's.

The replica current follows the trim code through the DAC, so the output device moves
with the trimmed input bias from one process corner to another. Your code choice
therefore sets both stages. Row out_tracking holds the ratio of the output device's
current at code 31 to that at code 0 above 1.5 (1.90 at tt, startup bench of `make tt`).
