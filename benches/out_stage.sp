* Output stage alone: current, output voltage, gm, output admittance, open-loop and loop gain

.param vdd=1.2

.include ../ip/lna_out.spice

* supply
vsup vdd 0 {vdd}

* rfd sits at vdd through Ld, and carries the test voltage in the first run
vrfd rfd 0 dc {vdd} ac 1

* the DAC's fixed branch of 91 uA, from a supply of its own so that vsup carries the pair alone
vfeed feed 0 {vdd}
ibn feed vbn 91u

* the stage, into the mixer gate
xout rfd rfout vbn vdd 0 lna_out
rmix rfout 0 5k
cmix rfout 0 150f

* An AC short on the output node through an ammeter, open at DC. It carries the test voltage
* in the second run.
vshort xout.out short 0
cshort short drive 1
vdrive drive 0 dc 0 ac 0

* copies of the feedback branch (Xrfb, Xcfb) and of the output block into the mixer load (Xcb),
* driven in the same runs, whose currents are taken off the stage's
vfb_in fb_in 0 dc 0 ac 1
vfb_out fb_out 0 dc 0 ac 0
xrfb_ref fb_out fb_mid 0 rppd w=4u l=7.5u b=0
xcfb_ref fb_mid fb_in cap_cmim w=37u l=37u
vload load_in 0 dc 0 ac 0
xcb_ref load_in load_out cap_cmim w=45u l=45u
rmix_ref load_out 0 5k
cmix_ref load_out 0 150f

.control
op
let pair_ma = -i(vsup)*1e3
let out_v = v(xout.out)
print pair_ma out_v

* rfd driven, output shorted: the pair's transconductance and its input admittance
ac lin 1 2.45g 2.45g
let y_fb = -i(vfb_in)
let gm = y_fb - i(vshort)
let y_in = -i(vrfd) - y_fb

* output driven, rfd grounded: the admittance that the stage's own devices put on the output
alter @vrfd[acmag] = 0
alter @vfb_in[acmag] = 0
alter @vdrive[acmag] = 1
alter @vfb_out[acmag] = 1
alter @vload[acmag] = 1
ac lin 1 2.45g 2.45g
let y_total = -i(vshort)
let y_fb_out = -i(vfb_out)
let y_load = -i(vload)
let y_out = y_total - y_fb_out - y_load

* Open-loop gain with the feedback branch and the load on the output, and the loop gain
* with rfd's impedance from Ld (1.8 nH, Q 10) and the stage's own input. The cascode's
* output resistance, far above both, is left out.
let omega = 2*pi*2.45e9
let y_ld = 1/(omega*1.8e-9/10 + j(omega*1.8e-9))
let z_rfd = 1/(ac1.y_in + y_ld)
let z_fb = 1/ac1.y_fb
let a_ol = ac1.gm/y_total
let loop = a_ol*z_rfd/(z_rfd + z_fb)
let stage_gm_ms = mag(ac1.gm)*1e3
let y_out_real_ms = real(y_out)*1e3
let y_out_imag_ms = imag(y_out)*1e3
let open_loop_gain = mag(a_ol)
let loop_gain = mag(loop)
let rfd_ohm = mag(z_rfd)
let rfb_ohm = real(z_fb)
print stage_gm_ms y_out_real_ms y_out_imag_ms open_loop_gain loop_gain rfd_ohm rfb_ohm
.endc
.end
