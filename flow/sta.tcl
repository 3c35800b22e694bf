# Routed timing at one corner

# Check the settings
foreach name {FLOW_RESULTS FLOW_SDC FLOW_CORNER FLOW_LIBERTY FLOW_RCX_RULES FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    puts "ERROR: $name is not set"
    exit 1
  }
}

# Load the routed design and the corner's Liberty
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract the corner's wiring
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set spef $::env(FLOW_RESULTS)/6_final_$::env(FLOW_CORNER).spef
write_spef $spef
read_spef $spef

# Derate and report
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set setup [sta::format_time [sta::worst_slack_cmd max] 4]
set hold [sta::format_time [sta::worst_slack_cmd min] 4]
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_tns
report_parasitic_annotation

# Count logic cells and registers
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
set registers [llength [all_registers -cells]]
set flipflops [llength [all_registers -cells -edge_triggered]]

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "setup_slack_ns $setup"
puts $report "hold_slack_ns $hold"
puts $report "cell_count $cells"
puts $report "register_count $registers"
puts $report "flipflop_count $flipflops"
close $report
puts "$::env(FLOW_CORNER): setup slack $setup ns, hold slack $hold ns"
