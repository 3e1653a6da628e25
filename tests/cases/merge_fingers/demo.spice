* demo, extracted by Magic
.subckt demo in bias out mid vss
X0 out in mid vss sg13_lv_nmos ad=0.65p pd=4.4u as=0.45p ps=2.9u w=2u l=0.13u pre_layout=0 rfmode=1
X1 mid in out vss sg13_lv_nmos ad=0.35p pd=2.7u as=0.9p ps=5.1u w=2u l=0.13u pre_layout=0 rfmode=1
X2 out bias vss vss sg13_lv_nmos ad=0.42p pd=3.1u as=0.42p ps=3.1u w=2u l=0.13u pre_layout=0
X3 mid in out vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4.5u w=2u l=0.13u pre_layout=0 rfmode=1
X4 vss vss vss vss sg13_lv_nmos ad=0.6p pd=4.2u as=12.5p ps=60u w=2u l=0.13u pre_layout=0
X5 mid in out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.7p ps=4.2u w=2u l=0.13u pre_layout=0 rfmode=1
X6 out in mid vss sg13_lv_nmos ad=0.25p pd=2.5u as=0.3p ps=2.6u w=2u l=0.13u pre_layout=0 rfmode=1
X7 mid in vss vss sg13_lv_nmos ad=0.42p pd=3.1u as=0.42p ps=3.1u w=2u l=0.13u pre_layout=0
Cw0 out vss 1.5e-15
Cw1 mid in 2.5e-16
Cw2 bias vss 3.1e-16
.ends demo
