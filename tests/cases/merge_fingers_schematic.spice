.subckt pair in out bias vdd vss
XMmain out in tail vss sg13_lv_nmos w=15u l=0.13u ng=3
XMlong out in tail vss sg13_lv_nmos w=5u l=0.26u
XMbias out bias tail vss sg13_lv_nmos w=5u l=0.13u
XMp1 out in tail vdd sg13_lv_pmos w=2u l=0.13u  ; one finger
XMp2 out in tail vdd sg13_lv_pmos w=2u l=0.13u ng=2
XRload out vss vss rppd w=1u l=2u b=0
.ends pair
