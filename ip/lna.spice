* LNA top level
.include lna_coil.spice
.include lna_ctrl.spice
.include lna_bias.spice
.include lna_core.spice
.include lna_out.spice

.subckt lna rfin rfout vdd vss iref en trim0 trim1 trim2 trim3 trim4

* Control logic
Xctrl en trim0 trim1 trim2 trim3 trim4 dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd vss lna_ctrl

* Input network and gate bias
Xbias rfin rfc rfg rfs vb pd vss lna_bias

* Gate and source coils
* Lg resonates Cgs+Cex together with Cdc's reactance. 9.4 nH places the resonance so
* that ss_hot and ff_cold sit on either side of the band by about the same reactance.
Xlg rfc rfg lna_coil l=9.4n q=15
* Ls with the rfs wire sets Re(Zin) = 50 Ohm with gm/(Cgs+Cex)
Xls rfsl vss lna_coil l=0.9n q=10
Xlws rfs rfsl lna_coil l=0.07n q=10

* Core with replica and DAC
Xcore rfg rfs rfd vb vbn iref dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd vss lna_core

* Load coil
* 1.8 nH resonates with Ct and the output pair's gates at 2.45 GHz. Its loss is a noise
* current on rfd, so a larger coil (a larger parallel resistance) lowers the noise figure,
* while the feedback through Rfb, not the tank, sets rfd's impedance.
Xld rfd vdd lna_coil l=1.8n q=10

* Transimpedance output stage, its feedback resistor returning to rfd
Xout rfd rfout vbn vdd vss lna_out

* Estimated wire loads, 0.17 fF/um, lengths from the floorplan
* rfin pad to Cdc, 50 um
Xwrfin rfin vss cparasitic c=8.5f
* Cdc to Lg, 80 um
Xwrfc rfc vss cparasitic c=13.6f
* Lg to the core with Cex and Rg, 150 um
Xwrfg rfg vss cparasitic c=25.5f
* the core to Ls with Cex, 100 um, ahead of the wire's inductance Xlws
Xwrfs rfs vss cparasitic c=17f
* the core to Rf, 100 um
Xwvb vb vss cparasitic c=17f
* the core to Ld, Ct, Cfb and the coupling capacitors, 150 um
Xwrfd rfd vss cparasitic c=25.5f
* rfout from the DC block to the pin, 50 um
Xwrfout rfout vss cparasitic c=8.5f
* vbn from the DAC to the output replica, 200 um
Xwvbn vbn vss cparasitic c=34f
* pd and pdb across the macro, 300 um each
Xwpd pd vss cparasitic c=51f
Xwpdb pdb vss cparasitic c=51f
* trim bits from the logic to the DAC, 150 um each
Xwbn0 dac_bn0 vss cparasitic c=25.5f
Xwbn1 dac_bn1 vss cparasitic c=25.5f
Xwbn2 dac_bn2 vss cparasitic c=25.5f
Xwbn3 dac_bn3 vss cparasitic c=25.5f
Xwbn4 dac_bn4 vss cparasitic c=25.5f
.ends lna
