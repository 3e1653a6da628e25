* LNA output stage
.subckt lna_out rfd rfout vbo vdd vss

* trim the rfd tank
Xrp rfd vdd vss rppd w=4u l=6u b=0            ; 406 Ohm, with the 1.2 nH coil's loss gives |Z(rfd)| near 130 Ohm
Xct rfd vdd cap_cmim w=47u l=47u              ; 3.3 pF, tunes rfd to 2.45 GHz with Ld. The large C keeps rfd near -j10 Ohm at 2f,
*                                               so M1's second harmonic mixes less into the output device

* couple rfd to the output gate
Xcc rfd gate cap_cmim w=37u l=37u             ; 2 pF, large against the gate so the coupling loses little

* common-source output device and load
* 60 x 2 um, 3.1 mA at 26 uA/um near the tt code, below its own Gm3 null (53 uA/um). Its
* expansive g3 there offsets the compression that the drain swing adds. A wider device had
* more g2 and more quadrature IM3 from M1's second harmonic on rfd. Four PCells of 15
* fingers, because the RF model adds its 40 Ohm gate offset once for each instance, and one
* 60-finger PCell put 40 Ohm of gate resistance and its noise on rfd.
Xmo0 drain gate vss vss sg13_lv_nmos w=30u l=0.13u ng=15 rfmode=1
Xmo1 drain gate vss vss sg13_lv_nmos w=30u l=0.13u ng=15 rfmode=1
Xmo2 drain gate vss vss sg13_lv_nmos w=30u l=0.13u ng=15 rfmode=1
Xmo3 drain gate vss vss sg13_lv_nmos w=30u l=0.13u ng=15 rfmode=1
Xrl vdd drain vss rppd w=8u l=1.5u b=0        ; 57 Ohm, little drain swing. A lower load flattens G3 against the code.
Xcb drain rfout cap_cmim w=45u l=45u          ; 3 pF, large against the 150 fF mixer gate and lossy enough below 1 GHz to keep mu above 1

* bias replica
Xmr vbo vbo vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1   ; six fingers of the output device, ratio 10
Xrs vbo vss vss rppd w=0.5u l=52u b=0         ; 27 kOhm, bleeds about 22 uA, holds the gate low when off
Xrb vbo gate vss rppd w=0.5u l=20u b=0        ; 10 kOhm, keeps the bias node off the RF gate

* estimated wire loads, 0.17 fF/um
Xwgate gate vss cparasitic c=6.8f             ; Cc and Rb to the four gates, 40 um
Xwdrain drain vss cparasitic c=10.2f          ; the four drains to Rl and Cb, 60 um
.ends lna_out
