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

* 2.45 GHz tone, -30 dBm available from 50 Ohm (20 mV EMF), stepped on at 20 ns
Vsrc src 0 dc 0 sin(0 20m 2.45g 20n)
Rsrc src rfin 50

.control
* KLU solves the extracted core's matrix faster, and only the measured nodes are kept
option method=gear reltol=1e-4 klu
save v(rfout) v(src)
tran 5p 340n 0 5p

* Gain from the matched input voltage while enabled
meas tran out_on pp v(rfout) from=40n to=90n
meas tran src_pp pp v(src) from=40n to=90n
let gain = db(2*out_on/src_pp)
echo "gain_db = $&gain"

* Envelope after the tone steps on, against its settled peak
meas tran out_step max v(rfout) from=20n to=40n
meas tran out_settled max v(rfout) from=60n to=90n
let overshoot = 100*(out_step/out_settled - 1)
echo "step_overshoot_pct = $&overshoot"

* Output once en is low, as the 2.45 GHz Fourier component over 98 periods
* The window starts 200 ns after en falls, over ten times the 15 ns of the output
* block into the mixer load, so the drain's turn-off step has died away. Any slow
* drift left in the window adds to the component, so the figure is an upper bound.
let phase = 2*pi*2.45e9*time
let rfout_cos = v(rfout)*cos(phase)
let rfout_sin = v(rfout)*sin(phase)
meas tran off_cos integ rfout_cos from=300n to=340n
meas tran off_sin integ rfout_sin from=300n to=340n
let off_amplitude = 2*sqrt(off_cos^2 + off_sin^2)/40n
let off = db(2*off_amplitude/(src_pp/2))
echo "off_gain_db = $&off"
let isolation = gain - off
echo "off_isolation_db = $&isolation"
.endc
.end
