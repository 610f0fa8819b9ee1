* acl_window edges against a bench current searched into rep

.param ibias_nominal = 50u

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CORE AS THE TOP CONNECTS IT
Iibias vdd ibias {ibias_nominal}
Xrf rfin gate src drain ibias vss vss vss vdd vdd vss replica ladder_sense nbias vss vdd vss acl_rf_path
Rport rfin vss 50
Xload drain vdd vss acl_load
.include $ROOT/spice/acl_rf_path.spice
Vladder lad ladder_sense 0

* The replica is read at its window voltage, and the window takes the bench current in its place.
Vreplica vdd replica 0.25

* WINDOW
Xwindow rep lad nbias clk_cmp vdd vss hi lo acl_window
Cwire_rep rep vss 15f  ; core to window routes, as in acl_top
Cwire_lad lad vss 15f

.control
save i(vreplica)
.endc

.include $ROOT/benches/edge_sweep.inc

* SELF-TEST MARGINS
* how far the replica sits inside each edge, in percent of the target current
.control
meas tran replica_current avg i(vreplica) from=$&low_start_value to=$&stop_value
let rep_error = 100*(replica_current/target_value - 1)
let margin_high = edge_high - rep_error
let margin_low = rep_error - edge_low
echo "rep_error_pct = $&rep_error"
echo "margin_high_pct = $&margin_high"
echo "margin_low_pct = $&margin_low"
.endc

.end
