Output device third-order null
.param vdd=1.2

* hold the drain at its loaded level, about 3 mA through the 57 Ohm load
.param drop=0.17
Vds drain 0 {vdd-drop}
Vgs gate 0 0.6

* match the output device in lna_out
Xmo drain gate 0 0 sg13_lv_nmos w=28u l=0.13u ng=14

.control
* sweep the gate in fine steps
* The third derivative needs a smooth curve, so keep the step at 2 mV or below.
dc Vgs 0.3 1.0 2m

* derive the coefficients
let ids = -i(Vds)
let density = ids/28*1e6
let gm = deriv(ids)
let gm3 = deriv(deriv(gm))/6
let gmid = gm/ids

* find the null above weak inversion
* Below about 10 uA/um the third derivative is small and numerically noisy and can cross zero falsely.
meas dc vgs_start find v(gate) when density=10
meas dc null_ua_per_um find density when gm3=0 fall=1 from=$&vgs_start
meas dc null_vgs find v(gate) when gm3=0 fall=1 from=$&vgs_start
meas dc null_gm_over_id find gmid when gm3=0 fall=1 from=$&vgs_start
print null_ua_per_um null_vgs null_gm_over_id
.endc
.end
