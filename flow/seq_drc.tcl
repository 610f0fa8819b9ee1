foreach name {FLOW_RESULTS DRC_REPORT} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# The router's own rule checks, run again on the final design with its fill cells
read_db $::env(FLOW_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(DRC_REPORT)
