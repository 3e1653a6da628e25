* LNA output stage
.subckt lna_out rfd rfout vbo vdd vss

* trim the rfd tank
Xrp rfd vdd vss rppd w=4u l=3u b=0            ; 213 Ohm, with the 1.2 nH coil's loss gives |Z(rfd)| near 100 Ohm
Xct rfd vdd cap_cmim w=47u l=47u              ; 3.3 pF, tunes rfd to 2.45 GHz with Ld. The large C keeps rfd near -j10 Ohm at 2f,
*                                               so M1's second harmonic mixes less into the output device

* couple rfd to the output gate
Xcc rfd gate cap_cmim w=37u l=37u             ; 2 pF, large against the gate so the coupling loses little

* common-source output device and load
Xmo drain gate vss vss sg13_lv_nmos w=42u l=0.13u ng=21   ; 21 x 2 um, 2.2 mA at its Gm3 null (53 uA/um) near the tt code
Xrl vdd drain vss rppd w=6u l=1.5u b=0        ; 77 Ohm, about 0 dB into the mixer gate with little drain swing
Xcb drain rfout cap_cmim w=30u l=30u          ; 1.36 pF, large against the 150 fF mixer gate

* bias replica
Xmr vbo vbo vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; one finger of the output device, ratio 21
Xrs vbo vss vss rppd w=0.5u l=52u b=0         ; 27 kOhm, bleeds about 25 uA to land on the null, holds the gate low when off
Xrb vbo gate vss rppd w=0.5u l=20u b=0        ; 10 kOhm, keeps the bias node off the RF gate
.ends lna_out
