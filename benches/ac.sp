LNA small-signal gain and input match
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
set gain_worst = 1e9
set s11_worst = -1e9
set rfd_worst = 1e9
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  print v(xdut.rfd) v(xdut.vb)
  ac lin 21 2.4g 2.5g

  * Gain from the matched input voltage, which is half the source EMF
  let gain = db(2*v(rfout)/v(src))
  let gain_rfd = db(2*v(xdut.rfd)/v(src))
  let s11 = db(2*v(rfin)/v(src) - 1)
  meas ac gain_c find gain at=2.45g
  meas ac rfd_c find gain_rfd at=2.45g
  meas ac s11_c max s11 from=2.4g to=2.5g
  echo "gain_db_code$c = $&gain_c"
  echo "gain_rfd_db_code$c = $&rfd_c"
  let stage_c = gain_c - rfd_c
  echo "stage_gain_db_code$c = $&stage_c"
  echo "s11_db_code$c = $&s11_c"
  if gain_c < $gain_worst
    set gain_worst = "$&gain_c"
  end
  if rfd_c < $rfd_worst
    set rfd_worst = "$&rfd_c"
  end
  if s11_c > $s11_worst
    set s11_worst = "$&s11_c"
  end
end
echo "gain_db = $gain_worst"
echo "gain_rfd_db = $rfd_worst"
echo "s11_db = $s11_worst"
.endc
.end
