# Run from the repository root: yosys -c rtl/acl_seq.tcl
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/acl_seq
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}
file mkdir $out

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/acl_seq.sv
yosys rename acl_seq acl_seq_logic

# OUTPUT BUFFERS
# The lines to the core and the comparators get a kit buffer each. A wrapper keeps the RTL port order,
# and the buffers are blackboxes here, so synthesis cannot remove them.
set ports {clk rst_n start mode hi lo cold pre clk_cmp busy pass fault0 fault1 fault2}
set buffered {cold pre clk_cmp}
set wrapper [open $out/acl_seq_wrapper.v w]
puts $wrapper "module acl_seq ("
puts $wrapper "  input clk, rst_n, start, mode, hi, lo,"
puts $wrapper "  output cold, pre, clk_cmp, busy, pass, fault0, fault1, fault2"
puts $wrapper ");"
foreach port $buffered {
  puts $wrapper "  wire ${port}_drive;"
  puts $wrapper "  sg13g2_buf_2 ${port}_buffer (.A(${port}_drive), .X(${port}));"
}
set connections {}
foreach port $ports {
  if {[lsearch $buffered $port] >= 0} {
    lappend connections ".${port}(${port}_drive)"
  } else {
    lappend connections ".${port}(${port})"
  }
}
puts $wrapper "  acl_seq_logic logic ([join $connections {, }]);"
puts $wrapper "endmodule"
close $wrapper
yosys read_verilog $out/acl_seq_wrapper.v

# SYNTHESIS
yosys hierarchy -check -top acl_seq
yosys synth -top acl_seq -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert -noinit
yosys tee -o $out/stat.txt stat -liberty $liberty

# WRITE
yosys write_verilog -noattr -noexpr -nohex -nodec $out/acl_seq.v
yosys exec -expect-return 0 -- python3 scripts/seq_netlist.py $out/acl_seq.v $out/acl_seq.spice
