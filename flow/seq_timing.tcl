foreach name {FLOW_RESULTS TIMING_LIBERTY FLOW_SDC} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# DESIGN
# One corner's Liberty is loaded alone, because a session with several corners mixes their clock latencies.
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The derate is set again after the SDC so that these figures keep it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation

# REPORTS
report_units
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked paths"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
