LNA gain and input match against frequency
.include fixture.spice
.param vdd=1.2

* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k noisy=0

* Enable through 1 kOhm
Ven en_s 0 {vdd}
Ren en_s en 1k

* 50 Ohm source
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50

.control
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  ac lin 91 2.0g 2.9g

  * Write the phasors for the datasheet script, which forms gain and S11 as the ac bench does
  wrdata ac_code{$c}.txt v(src) v(rfin) v(rfout)

  * Print the ac bench's figures at 2.45 GHz to check the script against
  let gain = db(2*v(rfout)/v(src))
  let s11 = db(2*v(rfin)/v(src) - 1)
  meas ac gain_c find gain at=2.45g
  meas ac s11_c find s11 at=2.45g
  echo "gain_db_code$c = $&gain_c"
  echo "s11_db_code$c = $&s11_c"
  destroy all
end
.endc
.end
