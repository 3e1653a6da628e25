LNA noise figure against frequency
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
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  noise v(rfout) Vsrc lin 91 2.0g 2.9g 1
  setplot noise1

  * Write the input-referred noise for the datasheet script, which forms NF as the noise bench does
  wrdata noise_code{$c}.txt inoise_spectrum
  destroy all

  * Print the noise bench's figure at 2.45 GHz to check the script against
  noise v(rfout) Vsrc lin 1 2.45g 2.45g 1
  setplot noise1
  let excess = inoise_spectrum^2/(4*1.380649e-23*290*50)
  let nf = 10*log10(1 + excess)
  echo "nf_db_code$c = $&nf"
  destroy all
end
.endc
.end
