# INPUTS
foreach name {TIMING_LIBERTY TIMING_NETLIST TIMING_SDC TIMING_SPEF TIMING_REPORTS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "ctrl_flow.tcl: $name is not set"
    exit 2
  }
}
set reports $::env(TIMING_REPORTS)

# DESIGN
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design cutring_ctrl
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS AND PARASITICS
check_setup -verbose > $reports/check_setup.rpt
report_parasitic_annotation > $reports/parasitics.rpt

# PATHS
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -digits 4 > $reports/hold.rpt
puts "timing reports written"
