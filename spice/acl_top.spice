.include $ROOT/spice/acl_rf_path.spice

.subckt acl_top rfin ibias trim0 trim1 trim2 trim3 mode clk rst_n start busy pass fault0 fault1 fault2 vdd vss

* RF PATH
Xrf rfin gate src drain ibias trim0 trim1 trim2 trim3 cold pre rep lad nbias vss vdd vss acl_rf_path
Xload drain vdd vss acl_load

* SELF-TEST
Xwindow rep lad nbias clk_cmp vdd vss hi lo acl_window
* Metal3 routes between the core and the window (12 aF/um2, 31 aF/um an edge)
Cwire_rep rep vss 15f  ; 200 um, 1 um wide
Cwire_lad lad vss 15f  ; 200 um, 1 um wide
Xseq clk rst_n start mode hi lo cold pre clk_cmp busy pass fault0 fault1 fault2 vdd vss acl_seq
.ends acl_top
