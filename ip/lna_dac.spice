* LNA bias current DAC

.subckt lna_dac iref irep vbn dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd vss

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

* input replica current, one 16u finger of 6.5 uA a step, two reference units
* Each switch has few wide fingers, because the extracted core simulates every finger
* as its own device and the switches carry only DC.
xms_ik  nik pd      vdd vdd sg13_lv_pmos w=56u  l=0.13u ng=7  $ 2u for each 6.5 uA unit keeps the drop near 10 mV, as in the reference
xms_i0  ni0 dac_bn0 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ same density as the fixed switch
xms_i1  ni1 dac_bn1 vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ same density as the fixed switch
xms_i2  ni2 dac_bn2 vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=1  $ same density as the fixed switch
xms_i3  ni3 dac_bn3 vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=2  $ same density as the fixed switch
xms_i4  ni4 dac_bn4 vdd vdd sg13_lv_pmos w=32u  l=0.13u ng=4  $ same density as the fixed switch
xmp_ik  irep gref nik vdd sg13_lv_pmos w=448u l=4u ng=28 $ K = 28 puts the whole circuit's null near code 8 at ss and 14 at tt and ff, with 3 sigma of mismatch inside codes 0 to 31
xmp_i0  irep gref ni0 vdd sg13_lv_pmos w=16u  l=4u ng=1  $ weight 1
xmp_i1  irep gref ni1 vdd sg13_lv_pmos w=32u  l=4u ng=2  $ weight 2
xmp_i2  irep gref ni2 vdd sg13_lv_pmos w=64u  l=4u ng=4  $ weight 4
xmp_i3  irep gref ni3 vdd sg13_lv_pmos w=128u l=4u ng=8  $ weight 8
xmp_i4  irep gref ni4 vdd sg13_lv_pmos w=256u l=4u ng=16 $ weight 16

* NMOS replica of the output pair, 28 reference units, apart from the code
xms_bn  nbn pd vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4  $ 1u for each 3.25 uA unit, as in the reference
xmp_bn  vbn gref nbn vdd sg13_lv_pmos w=224u l=4u ng=28 $ 28 units of the reference, 91 uA

.ends lna_dac
