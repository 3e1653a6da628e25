* Output pair alone: its current, its gain and its shunt on rfd

.param vdd=1.2

.include ../ip/lna_out.spice

* supply
vsup vdd 0 {vdd}

* rfd sits at vdd through Ld, and carries the test voltage
vrfd rfd 0 dc {vdd} ac 1

* the DAC's two fixed branches, 91 uA each, as ideal sources; vbn's from a supply of its own,
* so that vsup carries the pair and the PMOS replica alone
vfeed feed 0 {vdd}
ibn feed vbn 91u
ibp vbp 0 91u

* the stage, into the mixer gate
xout rfd rfout vbn vbp vdd 0 lna_out
rmix rfout 0 5k
cmix rfout 0 150f

* a copy of the stage's own rfd shunt and tuning capacitor (Xrp, Xct), whose admittance
* is taken off the stage's so that the pair's own shunt is left
vref rfd_ref 0 dc {vdd} ac 1
xrp_ref rfd_ref vdd 0 rppd w=4u l=7.5u b=0
xct_ref rfd_ref vdd cap_cmim w=47u l=47u

.control
op
* vsup carries the pair and the PMOS replica's 91 uA
let pair_ma = -i(vsup)*1e3 - 0.091
print pair_ma
ac lin 1 2.45g 2.45g
let stage_gain_db = db(v(rfout)/v(rfd))
let y_pair = -i(vrfd) + i(vref)
let pair_shunt_ohm = 1/real(y_pair)
let pair_shunt_ff = imag(y_pair)/(2*pi*2.45e9)*1e15
print stage_gain_db pair_shunt_ohm pair_shunt_ff
.endc
.end
