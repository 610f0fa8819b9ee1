current_design acl_seq

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
# pre drives about 50 um of precharge switch gates in acl_core
set_load 0.08 [get_ports pre]

# TESTER PORTS
# The tester launches and captures on the bench clock at its own pins. Its clock-to-output, setup and
# wiring get 30% of the period on each side.
set tester_share 0.30
set tester_inputs [get_ports {rst_n start mode}]
set tester_outputs [get_ports {busy pass fault0 fault1 fault2}]
set_input_delay -clock clk -max [expr {$tester_share * $clk_period}] $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs
set_output_delay -clock clk -max [expr {$tester_share * $clk_period}] $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs

# COMPARATOR PORTS
# The window's latches decide on the rising edge of clk_cmp and are read one cycle later. hi and lo get
# half the period from the clk edge. clk_cmp must leave the block within 10% of the period (2 ns), so the
# comparators have 8 ns to decide.
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports {hi lo}]
set_input_delay -clock clk -min 0.0 [get_ports {hi lo}]

set_output_delay -clock clk -max [expr {0.9 * $clk_period}] [get_ports clk_cmp]
set_output_delay -clock clk -min 0.0 [get_ports clk_cmp]

# CORE STATE PORTS
# cold and pre start settles of 10 to 20 cycles, so the tester's share is enough. It also bounds the idle
# path from mode straight to cold.
set_output_delay -clock clk -max [expr {$tester_share * $clk_period}] [get_ports {cold pre}]
set_output_delay -clock clk -min 0.0 [get_ports {cold pre}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
