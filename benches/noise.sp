LNA noise figure
.include fixture.spice
.param vdd=1.2

* Mixer gate load
Cload rfout 0 150f
Rload rfout 0 5k noisy=0

* Enable through 1 kOhm
Ven en_s 0 {vdd}
Ren en_s en 1k

* Noiseless 50 Ohm source
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0

.control
set nf_worst = -1e9
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  noise v(rfout) Vsrc lin 1 2.45g 2.45g 1
  setplot noise1

  * Noise factor against the source's 4kT0R at the EMF
  let excess = inoise_spectrum^2/(4*1.380649e-23*290*50)
  let nf = 10*log10(1 + excess)
  echo "nf_db_code$c = $&nf"
  if nf > $nf_worst
    set nf_worst = "$&nf"
  end

  * Share of F-1 by device
  let share = excess/onoise_spectrum^2
  let f_m1 = share*onoise_n.xdut.xcore.xm1.nsg13_lv_nmos^2
  let f_m2 = share*onoise_n.xdut.xcore.xm2.nsg13_lv_nmos^2
  let f_lg = share*onoise_r.xdut.xlg.r1^2
  let f_ls = share*onoise_r.xdut.xls.r1^2
  let f_ld = share*onoise_r.xdut.xld.r1^2
  let f_rg = share*onoise_n.xdut.xbias.xrg.nr1^2
  echo "f_m1_code$c = $&f_m1"
  echo "f_m2_code$c = $&f_m2"
  echo "f_lg_code$c = $&f_lg"
  echo "f_ls_code$c = $&f_ls"
  echo "f_ld_code$c = $&f_ld"
  echo "f_rg_code$c = $&f_rg"
  print all > noise_code{$c}.txt
  destroy all
end
echo "nf_db = $nf_worst"
.endc
.end
