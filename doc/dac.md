# Bias current DAC

The DAC (`lna_dac` in `ip/lna_dac.spice`) turns the 20 uA reference at pin `iref` into two trimmed currents. Pin `irep` feeds the replica diode of the input device with I_u(K + code), and pin `vbo` feeds the replica diode of the output stage with half of that, so the output stage bias follows the trimmed input bias over process. K is 20, I_u is 6.5 uA and the code is trim[4:0].

The reference current is taken by a self-cascoded NMOS diode and mirrored 4:3 into a PMOS reference of eight unit fingers. The 4/3 ratio also makes up for the current that the source's 1 MOhm takes from the pin. Every current source is built from the same PMOS unit finger (8 um by 4 um, 3.25 uA), as fingers of one device per weight. The `irep` output uses two unit fingers a step and `vbo` uses one. Each weight has its own PMOS switch on the vdd side. The fixed K units are switched by `pd`, and bit i is switched by `dac_bn[i]`. The reference branch carries an identical switch, so the switch drop cancels.

The control logic (`lna_ctrl` in `ip/lna_ctrl.spice`) contains one `sg13g2_inv_1`, two `sg13g2_inv_2` (for `pdb` and `pd`) and five `sg13g2_nand2_1` cells. It gates every trim bit with `en`.

## Ports

| Port | Direction | Function |
|---|---|---|
| iref | in | 20 uA reference current, sunk to vss by the NMOS diode |
| irep | out | I_u(20 + code) into the input replica diode (0.5 to 0.85 V) |
| vbo | out | I_u(20 + code)/2 into the output stage replica diode (0.5 to 0.85 V) |
| dac_bn0 to dac_bn4 | in | trim bits, low turns the weight on |
| pd, pdb | in | power-down, `pd` high turns off every source |
| vdd, vss | supply | 1.08 to 1.32 V |

## Power-down

While `en` is low, `pdb` cuts the NMOS leg of the reference and pulls the PMOS gate line to vdd, and `pd` opens the fixed-unit switches and the reference switch. The `iref` pin stays sunk by its NMOS diode, so the external source is never driven high. Only leakage remains.

## Measured currents

The figures below come from `benches/dac_dc.sp`. The bench drives `en` and the trim pins through 1 kOhm, feeds `iref` with 20 uA in parallel with 1 MOhm, and loads `irep` and `vbo` with NMOS diodes (`sg13_lv_nmos` with rfmode=1, w=6u and w=3u, l=0.13u, ng=3). It steps the code through 0, 16 and 31 and then takes `en` low. Each figure is the average over the last 5 us of its step in a transient. The ideal values are 130, 234 and 331.5 uA for `irep` and 117 and 165.75 uA for `vbo`.

| Figure (uA) | tt, 1.2 V, 27 C | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|
| irep_code0_ua | 130.97 | 129.68 | 132.16 |
| irep_code16_ua | 235.30 | 232.74 | 237.51 |
| irep_code31_ua | 332.84 | 328.78 | 336.05 |
| vbo_code16_ua | 117.60 | 116.27 | 118.72 |
| vbo_code31_ua | 166.33 | 164.17 | 167.97 |
| idd_code31_ua (DAC and logic) | 525.3 | 519.0 | 530.3 |
| idd_off_ua (en low, code 31) | 0.0027 | 0.0084 | 0.0031 |

With the outputs forced by voltage sources from 0.5 to 0.85 V and the supply at 1.08, 1.2 and 1.32 V, every code from 0 to 31 stays within -1.8 % to +1.4 % of I_u(K + code) at tt. The worst case is 1.08 V with 0.85 V at the output, where the unit sources are closest to leaving saturation. The ss corner at 85 C reaches -2.7 % at that point and the ff corner at -40 C stays within +1.9 %. The smallest step from one code to the next is 6.32 uA on `irep` and 3.16 uA on `vbo` (ss, 1.08 V, 0.85 V), so the DAC is monotonic at every corner. After `en` rises, the supply current settles within 1 % in about 1.2 us (ss, 1.08 V, 85 C), which is set by the slew of the large PMOS gate line.

## Running the bench

The bench contains no `.lib` or `.temp` lines, and it does not include the standard-cell SPICE. To run it by hand, write a wrapper deck that loads a MOS corner from `cornerMOSlv.lib`, sets `.temp`, includes `sg13g2_stdcell.spice` and then includes `benches/dac_dc.sp`. Put `.param vdd=...` after the include to change the supply (the `supply_v` line confirms it). The first line of the bench is a comment, so it serves as the title when the deck is run on its own and is harmless when it is included. Note that the rfmode=1 loads need `psp103_nqs.osdi` loaded in `.spiceinit` besides `psp103.osdi`.

The results are printed as `name = value` lines (`irep_code0_ua`, `irep_code16_ua`, `irep_code31_ua`, `vbo_code16_ua`, `vbo_code31_ua`, `idd_code31_ua`, `idd_off_ua`, `supply_v`, and the load voltages `irep_code16_v` and `vbo_code16_v`).
