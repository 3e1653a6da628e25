# Bias currents

The 20 uA reference at pin iref sets every bias current through the DAC (lna_dac in
ip/lna_dac.spice). The input replica receives I_u x (K + code) with I_u = 3.25 uA and
K = 34. The output replica's branch (vbo) receives 2.44 uA x (34 + code) from the same
switches. M1 carries about 16 times the replica current, and the output device about
21 times its replica's share of vbo after the 27 kOhm bleed.

## Branch currents at tt

The table comes from a transient of the whole macro at 1.2 V and 27 C, 5 us after en
rises, with no RF. It was run once as a copy of the startup bench with zero-volt
probes in series with the replicas and the output device (schematic, outside CI).

| Branch | Code 0 (mA) | Code 14 (mA) | Code 31 (mA) |
|---|---|---|---|
| M1 and cascode | 1.747 | 2.369 | 3.104 |
| Input replica | 0.111 | 0.157 | 0.213 |
| Output device | 1.700 | 2.409 | 3.233 |
| Output replica and bleed (vbo) | 0.084 | 0.119 | 0.161 |
| DAC reference and logic (remainder) | 0.027 | 0.026 | 0.026 |
| Supply total | 3.669 | 5.080 | 6.737 |

At code 31 the supply power is 8.08 mW (row power, startup bench of `make tt`).

## DAC output currents

The figures come from benches/dac_dc.sp, run at the three corners by `make dac` (schematic),
which loads irep and vbo with NMOS diodes and steps the code. The ideal irep values
are 110.5, 162.5 and 211.25 uA.

| Figure (uA) | tt, 1.2 V, 27 C | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|
| irep at code 0 | 111.4 | 110.3 | 112.4 |
| irep at code 16 | 163.6 | 161.9 | 165.1 |
| irep at code 31 | 212.5 | 210.2 | 214.5 |
| vbo at code 16 | 123.9 | 122.3 | 125.4 |
| vbo at code 31 | 160.9 | 158.6 | 162.9 |
| Supply with en low | 0.0021 | 0.0064 | 0.0026 |

## DAC structure

The reference current enters a self-cascoded NMOS diode and is mirrored 4:3 into a
PMOS reference of eight unit fingers (8 um by 4 um, 3.25 uA each). The 4/3 ratio also
makes up for the current that the source's 1 MOhm takes from the pin. Each weight is
one PMOS device of several unit fingers with its own PMOS switch on the vdd side. The
fixed K units are switched by pd, and bit i by dac_bn[i]. The reference branch carries
the same kind of switch, so the switch drop cancels. While en is low, pdb cuts the
NMOS leg of the reference and pulls the PMOS gate line to vdd, and only leakage
remains. The iref pin stays sunk by its NMOS diode.

The control logic (lna_ctrl, ip/lna_ctrl.spice) is one sg13g2_inv_1, two sg13g2_inv_2
(for pdb and pd) and five sg13g2_nand2_1 that gate each trim bit with en.
