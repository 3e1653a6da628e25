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

The model's trim on the drawn core gives each mismatch sample's code at 1.2 V and
27 C on the process of its corner. The figures below come from the trim codes that the
trim bench printed for the nominal sample and for each of 20 fixed-seed samples, with
the core extracted and its fingers merged and the other blocks as schematics (model):
`signoff sim signoff/lna.toml trim --corner ss_hot --samples 20 -j 1` and the same with
`--corner ff_cold`, and at tt the trim bench of `make datasheet-rows` (doc/datasheet.md),
which runs the same 20 samples.

| Process | Nominal code | Mean code | Sigma (codes) | Range | Clipped | Sigma free to code 0 | Sigma free to code 31 |
|---|---|---|---|---|---|---|---|
| ss | 7 | 7.25 | 1.65 | 3 to 9 | 0 | 4.4 | 14.4 |
| tt | 18 | 17.80 | 2.17 | 12 to 20 | 0 | 8.2 | 6.1 |
| ff | 24 | 23.95 | 2.16 | 18 to 26 | 0 | 11.1 | 3.3 |

The sigma is the sample standard deviation over the 20 samples, and the free codes are
counted from the mean. 4.4 sigma stay free below the ss spread and 3.3 sigma above the
ff spread. The samples move the code together at every process (sample 9 lowest and
samples 5, 10, 14 and 19 highest at each), because the same seeds draw the same
mismatch at every process.

The trim fits its parabola through codes 2, 15 and 28. They bracket every sample's code
above, but 3 sigma above the ff mean reaches code 30.4, where the fit extrapolates
beyond code 28.

An earlier estimate from DC currents on the schematic (20 samples of the startup bench
at each process, M1's current with a sigma of 3.9% and the output device's with 3.2%,
scaled by the null sensitivities above) gave a null spread of 1.4 to 1.8 codes.
`make trim-spread` trims from coarse transistor two-tones on the schematic core, and its
record (Trim code spread) gives means of 6.65, 16.70 and 22.55 with a sigma of 1.60, 2.11
and 2.24 codes. It was not rerun on the drawn core, so that record still describes the
schematic.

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
