# Bias currents

The 20 uA reference at pin iref sets every bias current through the DAC (lna_dac in
ip/lna_dac.spice). The input replica receives I_u x (K + code) with I_u = 3.9 uA and
K = 64. The output replica's branch (vbo) receives 5.36 uA x (34 + code) from the
same switches, a fixed floor of 34 steps with one step a code. M1 carries about 8
times the replica current. The output device carries 11.6 to 13.2 times its replica's
share of vbo after the 27 kOhm bleed, more than the finger ratio of 10, because it
runs at a higher V_DS than the diode-connected replica.

The input replica (two of M1's fingers) sits under a copy of two of the cascode's
fingers, and its gate is taken from the copy's drain. Its drain then follows M1's
drain, vdd less a cascode V_GS, so M1 runs no more than 3.1% under N x I_rep at 1.08 V as well
(startup bench, m1_formula_ratio 0.984, 0.975 and 0.969 at ss_hot and codes 0, 16
and 31).

## Branch currents at tt

The table comes from a transient of the whole macro at 1.2 V and 27 C, 5 us after en
rises, with no RF. It was run once as a scratch copy of the startup bench with
zero-volt probes in the sources of the replicas, the output device and the bleed,
and M1's current read from the source coil (schematic, outside CI).

| Branch | Code 0 (mA) | Code 14 (mA) | Code 31 (mA) |
|---|---|---|---|
| M1 and cascode | 2.018 | 2.425 | 2.918 |
| Input replica and its cascode | 0.250 | 0.304 | 0.371 |
| Output device | 2.116 | 2.872 | 3.750 |
| Output replica and bleed (vbo) | 0.181 | 0.255 | 0.345 |
| DAC reference and logic (remainder) | 0.026 | 0.026 | 0.026 |
| Supply total | 4.591 | 5.883 | 7.410 |

At code 31 the supply power is 8.89 mW (row power, `signoff sim signoff/lna.toml
startup --corner tt`, schematic).

## DAC output currents

The figures come from benches/dac_dc.sp, run at the three corners by `make dac` (schematic),
which loads irep and vbo with NMOS diodes of the replicas' sizes and steps the code.
The ideal irep values are 249.6, 312.0 and 370.5 uA, and the ideal vbo values 268.1
and 348.6 uA.

| Figure (uA) | tt, 1.2 V, 27 C | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|
| irep at code 0 | 250.0 | 247.8 | 252.0 |
| irep at code 16 | 312.3 | 309.5 | 314.8 |
| irep at code 31 | 370.7 | 367.3 | 373.6 |
| vbo at code 16 | 265.8 | 263.6 | 267.4 |
| vbo at code 31 | 345.2 | 342.3 | 347.4 |
| Supply with en low | 0.0037 | 0.0122 | 0.0044 |

## Trim range and mismatch

The whole circuit's in-phase G3 null follows the output device's current far more
than M1's. In scratch copies of the twotone deck with one replica narrowed by 5%,
5% more output current moves the null by -2.2, -2.6 and -2.8 codes at ss, tt and ff,
and 5% more M1 current by 0.0, -0.1 and -0.3 codes. The output floor therefore
places the nulls in the code range, and K sets M1's current for the noise figure at
code 0.

The nulls of the three processes at 1.2 V and 27 C, from the trims of the twotone
bench (`signoff sim signoff/lna.toml twotone --corner tt,ss_hot,ff_cold`,
schematic), and their mismatch spread are:

| Process | Fitted zero (code) | Trim code | Null spread, 1 sigma (codes) | Codes free below, in sigma | Codes free above, in sigma |
|---|---|---|---|---|---|
| ss | 7.3 | 7 | 1.4 | 5.3 | 17 |
| tt | 17.6 | 18 | 1.7 | 10.6 | 8.1 |
| ff | 23.4 | 23 | 1.8 | 13.1 | 4.3 |

The spread comes from 20 mismatch samples of the startup bench at each process with
1.2 V and 27 C (`signoff sim signoff/lna.toml startup --corner ss_hot --at vdd=1.2
--at temp=27 --samples 20`, and likewise for tt and ff_cold, schematic). At code 16
M1's current over N x I_u x (K + code) has a sigma of 3.9%, and the output device's
current one of 3.2%, with a correlation of 0.1 between them. Each sample's pair of
deviations was scaled by the null sensitivities above, and the table gives the
sigma of the resulting null shift. This is an estimate from DC currents.

The trim itself on 20 fixed-seed mismatch samples at each process (`make trim-spread`,
schematic core, recorded in Trim code spread) gives trim codes with a mean of 6.65,
16.70 and 22.55 and a sigma of 1.60, 2.11 and 2.24 codes at ss, tt and ff. That is
4.2 sigma free below the ss mean and 3.8 sigma above the ff mean, a little wider than
the estimate, and no sample clipped.

The trim fits its parabola through codes 2, 15 and 28, which bracket every null and
its 3 sigma spread (codes 3.2 to 28.7).

## DAC structure

The reference current enters a self-cascoded NMOS diode and is mirrored 4:3 into a
PMOS reference of eight unit fingers (8 um by 4 um, 3.25 uA each). The 4/3 ratio also
makes up for the current that the source's 1 MOhm takes from the pin. The input
branch is built of 9.6 um by 4 um fingers of 3.9 uA and the output branch of 13.2 um
by 4 um fingers of 5.36 uA, from the same gate line. Each weight is one PMOS device
of several fingers with its own PMOS switch on the vdd side, at the same width per
microamp as the reference's switch. The fixed units (64 input fingers and the 34 of
the output floor) are switched by pd, and bit i by dac_bn[i]. The reference branch
carries the same kind of switch, so the switch drop cancels. While en is low, pdb
cuts the NMOS leg of the reference and pulls the PMOS gate line to vdd, and only
leakage remains. The iref pin stays sunk by its NMOS diode.

The control logic (lna_ctrl, ip/lna_ctrl.spice) is one sg13g2_inv_1, two sg13g2_inv_2
(for pdb and pd) and five sg13g2_nand2_1 that gate each trim bit with en.
