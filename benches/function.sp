LNA whole-macro function with its logic
.include fixture.spice
.param vdd=1.2
.param code=14

* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k

* Enable falls at 100 ns through 1 kOhm with a 100 ps edge
Ven en_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Ren en_s en 1k

* 2.45 GHz tone, -30 dBm available from 50 Ohm (20 mV EMF)
Vsrc src 0 dc 0 sin(0 20m 2.45g)
Rsrc src rfin 50

.control
option method=gear reltol=1e-4
tran 5p 180n 0 5p

* Gain from the matched input voltage while enabled
meas tran out_on pp v(rfout) from=40n to=90n
meas tran src_pp pp v(src) from=40n to=90n
let gain = db(2*out_on/src_pp)
echo "gain_db = $&gain"

* Output once en is low
meas tran out_off pp v(rfout) from=150n to=180n
let off = db(2*out_off/src_pp)
echo "off_gain_db = $&off"
.endc
.end
