.subckt acl_top rfin ibias trim0 trim1 trim2 trim3 mode clk rst_n start busy pass fault0 fault1 fault2 vdd vss

* RF PATH
Xmatch rfin gate vss acl_match
Xcore rfin gate src drain ibias trim0 trim1 trim2 trim3 cold pre rep lad nbias vdd vss acl_core
* Ls sets the real part of Gamma_opt onto S11*
XLs src vss acl_inductor ind=1.3n
Cwire_src src vss 7f  ; 50 um of TopMetal1, 10 um wide (5.6 aF/um2, 37 aF/um an edge), core to Ls
Xload drain vdd vss acl_load

* SELF-TEST
Xwindow rep lad nbias clk_cmp vdd vss hi lo acl_window
* Metal3 routes between the core and the window (12 aF/um2, 31 aF/um an edge)
Cwire_rep rep vss 15f  ; 200 um, 1 um wide
Cwire_lad lad vss 15f  ; 200 um, 1 um wide
Xseq clk rst_n start mode hi lo cold pre clk_cmp busy pass fault0 fault1 fault2 vdd vss acl_seq
.ends acl_top
