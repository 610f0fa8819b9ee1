.subckt acl_rf_path rfin gate src drain ibias trim0 trim1 trim2 trim3 cold pre rep lad nbias ls_return vdd vss
Xmatch rfin gate vss acl_match
Xcore rfin gate src drain ibias trim0 trim1 trim2 trim3 cold pre rep lad nbias vdd vss acl_core

* SOURCE DEGENERATION
* Ls sets the real part of Gamma_opt onto S11*. Its far end is a port, so a bench can sense the core
* current there.
XLs src ls_return acl_inductor ind=1.3n
Cwire_src src vss 7f  ; 50 um of TopMetal1, 10 um wide (5.6 aF/um2, 37 aF/um an edge), core to Ls
.ends acl_rf_path
