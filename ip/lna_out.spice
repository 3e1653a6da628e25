* LNA output stage
.subckt lna_out rfd rfout vbn vbp vdd vss

* rfd tank
Xrp rfd vdd vss rppd w=4u l=7.5u b=0          ; about 500 Ohm. Sets the gain to rfd: higher lowers the noise of the
*                                               stage and of Ld at the input, lower the pair's IM3 at the input
Xct rfd vdd cap_cmim w=47u l=47u              ; 3.3 pF with Ld. The pair's input capacitance tunes rfd near 2.3 GHz, which
*                                               keeps the gain to rfd about 1 dB under its peak, because the pair's IM3 grows
*                                               with the square of that gain

* couple rfd to each gate
Xccn rfd gate_n cap_cmim w=37u l=37u          ; 2 pF, large against the NMOS gates
Xccp rfd gate_p cap_cmim w=37u l=37u          ; 2 pF, large against the PMOS gates

* complementary pair, drains joined
* The NMOS and PMOS share about 0.9 mA, so their second-order currents cancel at the
* drain and the f2-f1 and f1+f2 products no longer mix back through the drain's
* capacitance. The current puts the pair's own in-phase G3, gate and drain swing
* together, near zero at tt. The pair's G3 changes by about 3 per V^2 at rfd for a
* doubling of its current, so keep its bias ratios exact.
Xmn0 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1   ; 40 um in two PCells, about 23 uA/um
Xmn1 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmp0 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1   ; 200 um in ten PCells, about 4.6 uA/um.
Xmp1 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1   ; A narrower PMOS made more quadrature IM3
Xmp2 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
Xmp3 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
Xmp4 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
Xmp5 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
Xmp6 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
Xmp7 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
Xmp8 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
Xmp9 out gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1

* drain load, holds the stage's gain near 1.7
Xrd out rdc vss rppd w=4u l=1.8u b=0          ; about 140 Ohm with its contacts
Xcd rdc vss cap_cmim w=52u l=52u              ; 4 pF, blocks DC so the pair alone sets its drain voltage

* output DC block
Xcb out rfout cap_cmim w=45u l=45u            ; 3 pF, large against the 150 fF mixer gate

* bias replicas, each 1/10 of its device, fed from the DAC apart from the code
Xmrn vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1        ; 91 uA from vbn
Xrbn vbn gate_n vss rppd w=0.5u l=20u b=0                           ; 10 kOhm, keeps the replica's noise off the gate
Xmrp vbp vbp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1      ; 91 uA into vbp
Xrbp vbp gate_p vss rppd w=0.5u l=20u b=0                           ; 10 kOhm

* estimated wire loads, 0.17 fF/um
Xwgn gate_n vss cparasitic c=6.8f             ; Ccn and Rbn to the two NMOS gates, 40 um
Xwgp gate_p vss cparasitic c=17f              ; Ccp and Rbp to the ten PMOS gates, 100 um
Xwout out vss cparasitic c=17f                ; the twelve drains to Rd and Cb, 100 um
.ends lna_out
