* LNA core
.include lna_dac.spice

.subckt lna_core rfg rfs rfd vb vbn iref dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd vss

* Input device and cascode
* 96 um puts the in-phase G3 null of the degenerated stage near 2.6 mA at
* tt and 27 C, about 27 uA/um. The RF model's substrate resistance grows with the
* finger count, so 16 fingers of 6 um gave 0.9 dB less noise than 96 of 1 um.
XM1 casc rfg rfs vss sg13_lv_nmos w=96u l=0.13u ng=16 rfmode=1
* Cascode as wide as M1 so its source node stays low-impedance at 2.45 GHz
XM2 rfd vdd casc vss sg13_lv_nmos w=96u l=0.13u ng=16 rfmode=1

* Replica and its cascode
* Two of M1's 16 fingers (N = 8) below a copy of two of M2's. The replica's gate is
* taken from the cascode copy's drain, so its own drain sits at vdd less a cascode V_GS,
* as M1's does, and M1 follows N times the DAC current at 1.08 V too.
XMr vbc vb vss vss sg13_lv_nmos w=12u l=0.13u ng=2 rfmode=1
XMrc vb vdd vbc vss sg13_lv_nmos w=12u l=0.13u ng=2 rfmode=1

* Bias current DAC
Xdac iref vb vbn dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd vss lna_dac
.ends lna_core
