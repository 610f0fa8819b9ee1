* one device with couplings of either side of 0.1 fF, and small ones to both rails
.subckt stage in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
Cw0 in out 5e-17
Cw1 in out 2.5e-16
Cw2 out vdd 1e-17
Cw3 in vss 2e-17
Cw4 in out 0.08f
.ends stage
