* a transistor line cut short of its length
.subckt pair in out vss
X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u pre_layout=0
.ends pair
