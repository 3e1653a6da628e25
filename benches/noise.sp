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
* List every device as simulated, so the post script counts sources that print nothing
listing expand > devices.txt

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

  * Keep every contribution for the post script, which prints each share of F-1
  print all > noise_code{$c}.txt
  destroy all
end
echo "nf_db = $nf_worst"
.endc
.end
