LNA start-up, supply power and bias currents
.include fixture.spice
.param vdd=1.2
.param code=31

* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k

* Enable rises at 1 us through 1 kOhm with a 100 ps edge
Ven en_s 0 pulse(0 {vdd} 1u 100p 100p 1 2)
Ren en_s en 1k

* 50 Ohm source with no signal
Rsrc rfin 0 50

* A tight abstol keeps the extracted cascode fingers' RF model from stalling while en is low.
* KLU is left off here, because with it the slow and cold crossing stalls before en rises.
* The options sit in the deck, because reset drops those given by the option command.
.options method=gear reltol=1e-4 abstol=1e-10

.control
tran 2n 15u 0 10n
let idd = -i(vdd)

* Settling of the supply current after en crosses vdd/2
meas tran t_en when v(en)=0.6 rise=1
meas tran idd_final avg idd from=14u to=15u
let deviation = abs(idd/idd_final - 1)
meas tran t_settle when deviation=0.01 cross=last
let settle = (t_settle - t_en)*1e6
meas tran vdd_final avg v(vdd) from=14u to=15u
let power = idd_final*vdd_final*1e3
echo "settle_us = $&settle"
echo "power_mw = $&power"
meas tran idd_off avg idd from=0.5u to=0.9u
let off = idd_off*1e6
echo "idd_off_ua = $&off"

* Input device current at three codes against N*I_u*(K+code), N = 8, I_u = 6.5 uA, K = 28
* The output pair's current, from its five NMOS PCells, must not follow the code
foreach c 0 16 31
  alterparam code = $c
  reset
  save all @n.xdut.xout.xmn0.nsg13_lv_nmos[ids] @n.xdut.xout.xmn1.nsg13_lv_nmos[ids] @n.xdut.xout.xmn2.nsg13_lv_nmos[ids] @n.xdut.xout.xmn3.nsg13_lv_nmos[ids] @n.xdut.xout.xmn4.nsg13_lv_nmos[ids]
  tran 2n 6u 0 10n
  meas tran im1 avg i(l.xdut.xls.l1) from=5.5u to=6u
  meas tran imn0 avg @n.xdut.xout.xmn0.nsg13_lv_nmos[ids] from=5.5u to=6u
  meas tran imn1 avg @n.xdut.xout.xmn1.nsg13_lv_nmos[ids] from=5.5u to=6u
  meas tran imn2 avg @n.xdut.xout.xmn2.nsg13_lv_nmos[ids] from=5.5u to=6u
  meas tran imn3 avg @n.xdut.xout.xmn3.nsg13_lv_nmos[ids] from=5.5u to=6u
  meas tran imn4 avg @n.xdut.xout.xmn4.nsg13_lv_nmos[ids] from=5.5u to=6u
  meas tran vpair avg v(xdut.xout.out) from=5.5u to=6u
  let pair_ma = (imn0 + imn1 + imn2 + imn3 + imn4)*1e3
  echo "pair_code{$c}_ma = $&pair_ma"
  echo "pair_out_code{$c}_v = $&vpair"
  let m1_ma = im1*1e3
  let formula = 8*6.5e-6*(28+$c)
  let ratio = im1/formula
  echo "m1_code{$c}_ma = $&m1_ma"
  echo "m1_formula_ratio_code{$c} = $&ratio"
  destroy all
end

.endc
.end
