* LNA input network and gate bias

.subckt lna_bias rfin rfc rfg rfs vb pd vss

* Input DC block
* 5 pF is 13 Ohm at 2.45 GHz, which the gate coil absorbs
XCdc rfin rfc cap_cmim w=57.5u l=57.5u

* Gate to source capacitor
* 0.34 pF with Cgs sets Re(Zin) = gm*Ls/(Cgs+Cex) near 50 Ohm with Ls = 0.9 nH
XCex rfg rfs cap_cmim w=15u l=15u

* Replica filter
* 20 kOhm with 5 pF puts the corner at 1.6 MHz, and Rf*(Cf+Cdc+Cex+Cgs) stays near 0.2 us for start-up
XRf vb vbf vss rppd w=0.5u l=38u b=0
XCf vbf vss cap_cmim w=57.5u l=57.5u

* Gate feed
* 20 kOhm keeps Rg's noise at the gate near 0.02 in noise factor
XRg vbf rfg vss rppd w=0.5u l=38u b=0

* Power-down pull-down
* Small switch, it only discharges Cf and the gate while the DAC is off
XMpd vbf pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends lna_bias
