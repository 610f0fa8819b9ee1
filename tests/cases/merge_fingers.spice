* three fingers of one device, one drawn the other way round, beside devices that must stay apart
.subckt pair in out bias vdd vss
X0 out in tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=3p pd=8u as=0.5p ps=2u w=5u l=0.13u pre_layout=0
X2 out in tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u
+ l=0.13u pre_layout=0
X3 out in tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.26u pre_layout=0
X4 out bias tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X5 out in tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X6 out in tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u ng=2 pre_layout=0
X7 out vss vss rppd l=2u w=1u b=0
X8 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
Cw0 out vss 1.5e-15
Cw1 in tail 2.5e-16
.ends pair
