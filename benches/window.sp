* acl_window alone: edges against a bench current searched into rep, fed as the core feeds it

.param ibias_nominal = 50u

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* BENCH DIODE
* The bench current and a copy of the core's bench diode under its cascode, which give nbias and the
* cascode gate.
Iibias vdd ibias {ibias_nominal}
XMbc ibias ibias nbias vss sg13_lv_nmos w=38u l=1u ng=38
XMb nbias nbias vss vss sg13_lv_nmos w=75u l=2u ng=75  ; 37.5 units

* LADDER CURRENT
* 38 units of the diode under one cascode, I_T/12, as the core's ladder mirror draws it
XMl1 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl2 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl3 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl4 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl5 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl6 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl7 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl8 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl9 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl10 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl11 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl12 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl13 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl14 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl15 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl16 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl17 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl18 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl19 ladder_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMlc ladder_sense ibias ladder_mirror vss sg13_lv_nmos w=38u l=1u ng=38
Vladder lad ladder_sense 0

* WINDOW
Xwindow rep lad nbias clk_cmp vdd vss hi lo acl_window
Cwire_rep rep vss 15f  ; core to window routes, as in acl_top
Cwire_lad lad vss 15f

.include $ROOT/benches/edge_sweep.inc

.end
