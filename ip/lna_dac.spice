* LNA bias current DAC

.subckt lna_dac iref irep vbo dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd vss

* reference input, 20 uA in from the pin
xmn_refc iref iref nref vss sg13_lv_nmos w=192u l=1u ng=6 $ self-cascode top, wide and long so the bottom drain sits near 0.23 V
xmn_ref nref iref vss vss sg13_lv_nmos w=12u l=4u ng=3 $ 6.5 uA a finger, long channel for the 3:4 ratio
xmn_mirc nmirc iref nmir vss sg13_lv_nmos w=256u l=1u ng=8 $ holds the mirror drain at the reference drain voltage
xmn_mir nmir iref vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 4/3 of the 19.6 uA left after the source's 1 MOhm is the 26 uA of eight PMOS units
xmn_cut gref pdb nmirc vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cuts the reference leg in power-down, a few mV drop

* PMOS reference, eight units of 3.25 uA
* The switch sits on the vdd side, where its gate sees the full supply, and the
* reference carries an identical switch so the unit sources see the same drop.
xmp_refsw pref pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ copies the drop of the unit switches and opens in power-down
xmp_ref gref gref pref vdd sg13_lv_pmos w=64u l=4u ng=8 $ unit finger 8u/4u, weak inversion for headroom, long for output resistance
xmp_off gref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pulls the unit gates to vdd in power-down

* input replica current, one 9.6u finger of 3.9 uA a step
* Each switch has few wide fingers, because the extracted core simulates every finger
* as its own device and the switches carry only DC.
xms_ik  nik pd      vdd vdd sg13_lv_pmos w=76.8u l=0.13u ng=8  $ 1.2u for each 3.9 uA unit keeps the drop near 10 mV, as in the reference
xms_i0  ni0 dac_bn0 vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ same density as the fixed switch
xms_i1  ni1 dac_bn1 vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ same density as the fixed switch
xms_i2  ni2 dac_bn2 vdd vdd sg13_lv_pmos w=4.8u  l=0.13u ng=1  $ same density as the fixed switch
xms_i3  ni3 dac_bn3 vdd vdd sg13_lv_pmos w=9.6u  l=0.13u ng=1  $ same density as the fixed switch
xms_i4  ni4 dac_bn4 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=2  $ same density as the fixed switch
xmp_ik  irep gref nik vdd sg13_lv_pmos w=614.4u l=4u ng=64 $ K = 64 steps of 3.9 uA, set for M1's noise at code 0
xmp_i0  irep gref ni0 vdd sg13_lv_pmos w=9.6u   l=4u ng=1  $ weight 1
xmp_i1  irep gref ni1 vdd sg13_lv_pmos w=19.2u  l=4u ng=2  $ weight 2
xmp_i2  irep gref ni2 vdd sg13_lv_pmos w=38.4u  l=4u ng=4  $ weight 4
xmp_i3  irep gref ni3 vdd sg13_lv_pmos w=76.8u  l=4u ng=8  $ weight 8
xmp_i4  irep gref ni4 vdd sg13_lv_pmos w=153.6u l=4u ng=16 $ weight 16

* output stage bias current, a floor of 34 steps and one 13.2u finger of 5.36 uA a step
* The floor places the whole circuit's G3 null in the code range, because the null
* follows the output device's current far more than M1's.
xms_ok  nok pd      vdd vdd sg13_lv_pmos w=56.1u  l=0.13u ng=6  $ 1.65u for each 5.36 uA unit, the same drop as the input switches
xms_o0  no0 dac_bn0 vdd vdd sg13_lv_pmos w=1.65u  l=0.13u ng=1  $ same density as the fixed switch
xms_o1  no1 dac_bn1 vdd vdd sg13_lv_pmos w=3.3u   l=0.13u ng=1  $ same density as the fixed switch
xms_o2  no2 dac_bn2 vdd vdd sg13_lv_pmos w=6.6u   l=0.13u ng=1  $ same density as the fixed switch
xms_o3  no3 dac_bn3 vdd vdd sg13_lv_pmos w=13.2u  l=0.13u ng=2  $ same density as the fixed switch
xms_o4  no4 dac_bn4 vdd vdd sg13_lv_pmos w=26.4u  l=0.13u ng=3  $ same density as the fixed switch
xmp_ok  vbo gref nok vdd sg13_lv_pmos w=448.8u l=4u ng=34 $ floor of 34 steps of 5.36 uA
xmp_o0  vbo gref no0 vdd sg13_lv_pmos w=13.2u  l=4u ng=1  $ weight 1
xmp_o1  vbo gref no1 vdd sg13_lv_pmos w=26.4u  l=4u ng=2  $ weight 2
xmp_o2  vbo gref no2 vdd sg13_lv_pmos w=52.8u  l=4u ng=4  $ weight 4
xmp_o3  vbo gref no3 vdd sg13_lv_pmos w=105.6u l=4u ng=8  $ weight 8
xmp_o4  vbo gref no4 vdd sg13_lv_pmos w=211.2u l=4u ng=16 $ weight 16

.ends lna_dac
