* LNA output stage
.subckt lna_out rfd rfout vbn vdd vss

* rfd tuning
Xct rfd vdd cap_cmim w=35u l=35u              ; 1.8 pF, resonates Ld = 1.8 nH with the pair's gates near 2.45 GHz

* couple rfd to each gate
Xccn rfd gate_n cap_cmim w=37u l=37u          ; 2 pF, large against the NMOS gates
Xccp rfd gate_p cap_cmim w=52u l=52u          ; 4 pF, large against the 500 um of PMOS gates, and the DC loop's pole with Xrdc

* complementary pair, drains joined
* The NMOS and PMOS share one current, so their second-order currents cancel at the
* output. Wide devices at low density give the gm that the feedback needs for little
* V_GS, which leaves the PMOS in saturation at 1.08 V with its drain at its gate.
Xmn0 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1   ; 100 um in five PCells, about 24 uA/um
Xmn1 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmn2 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmn3 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmn4 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmp0 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1   ; 500 um in ten PCells of 2 um fingers, about 4.8 uA/um
Xmp1 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xmp2 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xmp3 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xmp4 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xmp5 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xmp6 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xmp7 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xmp8 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
Xmp9 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1

* shunt feedback to rfd
* Rfb sets the noise figure at ss_hot and code 0, because its noise current reaches the
* input through the first stage's Gm alone. Lower values quiet rfd further but cost NF.
Xrfb out fb vss rppd w=4u l=7.5u b=0          ; about 500 Ohm with its contacts
Xcfb fb rfd cap_cmim w=37u l=37u              ; 2 pF, blocks DC so that rfd stays at vdd

* DC loop on the PMOS gate
* The NMOS replica sets the current, and the PMOS gate follows the output through Xrdc, so
* the output settles at vdd less the PMOS's V_SG. The loop's pole, Xrdc with Xccp and the
* PMOS gates, lies near 0.7 MHz, and its unity-gain point near 5 MHz.
Xrdc out gate_p vss rppd w=0.5u l=96u b=0     ; 50 kOhm, far above Rfb, so it adds little noise at rfd

* NMOS replica, fed from the DAC apart from the code
Xmrn vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1        ; 1/25 of the NMOS, 91 uA from vbn
Xrbn vbn gate_n vss rppd w=0.5u l=20u b=0                           ; 10 kOhm, keeps the replica's noise off the gate

* output DC block
Xcb out rfout cap_cmim w=45u l=45u            ; 3 pF, large against the 150 fF mixer gate

* estimated wire loads, 0.17 fF/um
Xwgn gate_n vss cparasitic c=10.2f            ; Ccn and Rbn to the five NMOS gates, 60 um
Xwgp gate_p vss cparasitic c=17f              ; Ccp and Rdc to the ten PMOS gates, 100 um
Xwout out vss cparasitic c=25.5f              ; the fifteen drains to Rfb and Cb, 150 um
Xwfb fb vss cparasitic c=8.5f                 ; Rfb to Cfb, 50 um
.ends lna_out
