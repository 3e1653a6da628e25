* LNA output stage
.subckt lna_out rfd rfout vbn vdd vss

* rfd tuning with Ld
Xct rfd vdd cap_cmim w=35u l=35u

* couple rfd to each gate
Xccn rfd gate_n cap_cmim w=37u l=37u
Xccp rfd gate_p cap_cmim w=52u l=52u

* complementary pair, drains joined
Xmn0 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmn1 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmn2 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmn3 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmn4 out gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
Xmp0 out gate_p vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 rfmode=1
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
Xrfb out fb vss rppd w=4u l=7.5u b=0
Xcfb fb rfd cap_cmim w=37u l=37u

* PMOS gate from the output at DC
Xrdc out gate_p vss rppd w=0.5u l=96u b=0

* NMOS replica, 1/25 of the NMOS
Xmrn vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
Xrbn vbn gate_n vss rppd w=0.5u l=20u b=0

* output DC block
Xcb out rfout cap_cmim w=45u l=45u

* estimated wire loads, 0.17 fF/um
Xwgn gate_n vss cparasitic c=10.2f
Xwgp gate_p vss cparasitic c=17f
Xwout out vss cparasitic c=25.5f
.ends lna_out
