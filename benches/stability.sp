LNA two-port stability
.include fixture.spice
.param vdd=1.2

* Enable through 1 kOhm
Ven en_s 0 {vdd}
Ren en_s en 1k

* 50 Ohm ports at rfin and rfout
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  sp lin 100 0.1g 10g

  * Write the S-parameters as columns, because wrs2p wrote no file in this ngspice.
  * The post script builds the Touchstone file with scikit-rf.
  wrdata sparam_code{$c}.txt s_1_1 s_1_2 s_2_1 s_2_2
  destroy all
end
.endc
.end
