* acl window edges bench

.param ibias_nominal = 50u
.param target = {12*ibias_nominal*(0.8 + 0.4*8/15)}
.param period = 40n
.param ramp_start = 0.4u
.param ramp_length = 8u
.param ramp_from = 0.80
.param ramp_to = 1.20
.param stop_time = {ramp_start + ramp_length + 0.2u}

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CORE AS THE TOP CONNECTS IT
Iibias vdd ibias {ibias_nominal}
Xmatch rfin gate vss acl_match
Rport rfin vss 50
Xsource src vss acl_inductor ind=0.5n
Xload drain vdd vss acl_load
Xcore rfin gate src drain ibias vss vss vss vdd vdd vss replica lad vdd vss acl_core

* The replica drain is held near its window voltage, so its current is read here and the window gets the bench sink.
Vreplica vdd replica 0.25

* WINDOW
Xwindow rep lad clk_cmp vdd vss hi lo acl_window
Isweep rep vss PWL(0 {ramp_from*target} {ramp_start} {ramp_from*target} {ramp_start + ramp_length} {ramp_to*target} {stop_time} {ramp_to*target})

* COMPARATOR CLOCK
Vclk clk_source vss PULSE(0 {vdd} 10n 0.2n 0.2n {period/2 - 0.2n} {period})
Xclk_buffer clk_cmp clk_source vdd vss sg13g2_buf_2

* SEQUENCER FLOPS AS LOAD
Vsample sample vss PULSE(0 {vdd} 0 0.2n 0.2n {period/4 - 0.2n} {period/2})
Xflop_high hi_sampled sample hi vdd vdd vss sg13g2_dfrbpq_1
Xflop_low lo_sampled sample lo vdd vdd vss sg13g2_dfrbpq_1

.options method=gear reltol=1e-4
.tran 0.5n {stop_time}

* FIGURES
.meas tran time_high when v(hi)={vdd/2} rise=1 td={ramp_start}
.meas tran time_low when v(lo)={vdd/2} fall=last
.meas tran replica_current avg i(Vreplica) from={stop_time - 1u} to={stop_time}
.meas tran supply_current avg i(Vdd) from={ramp_start} to={stop_time}
.meas tran edge_high_pct param='100*(ramp_from + (ramp_to - ramp_from)*(time_high - ramp_start)/ramp_length - 1)'
.meas tran edge_low_pct param='100*(ramp_from + (ramp_to - ramp_from)*(time_low - ramp_start)/ramp_length - 1)'
.meas tran rep_error_pct param='100*(replica_current/target - 1)'

.control
set num_threads=1
run
.endc

.end
