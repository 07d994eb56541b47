# One Liberty corner of the routed sequencer: worst setup and hold slack
set corner $::env(HUMTRIM_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(HUMTRIM_SDC)
set_propagated_clock [all_clocks]

# A lost constraint must not read as a large slack.
foreach {from to} [list [get_ports {d[*]}] [all_registers -data_pins] [all_registers -clock_pins] [get_ports {addr[*]}] \
                        [all_registers -clock_pins] [get_ports mr] [all_registers -clock_pins] [get_ports check_ok]] {
  foreach delay {max min} {
    if { [llength [find_timing_paths -path_delay $delay -from $from -to $to]] == 0 } {
      error "no $delay path from [get_full_name [lindex $from 0]] to [get_full_name [lindex $to 0]]"
    }
  }
}

# the clock gate's enable, timed by the cell's setup and hold to CLK
set gates [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
if { [llength $gates] != 1 } {
  error "[llength $gates] clock gates, one expected"
}
set gate_enable [get_pins -of_objects $gates -filter "lib_pin_name == GATE"]
set gate_slack {}
foreach delay {max min} {
  set paths [find_timing_paths -path_delay $delay -to $gate_enable]
  if { [llength $paths] == 0 } {
    error "no $delay path to the clock gate's enable"
  }
  lappend gate_slack [format %.4f [get_property [lindex $paths 0] slack]]
  report_checks -path_delay $delay -to $gate_enable -format full_clock_expanded -fields {slew cap} -digits 4
}
set stream [open $::env(HUMTRIM_GATE_REPORT) w]
puts $stream "corner $corner"
puts $stream "gate [get_full_name $gates] [get_property $gates ref_name]"
puts $stream "enable_setup_slack_ns [lindex $gate_slack 0]"
puts $stream "enable_hold_slack_ns [lindex $gate_slack 1]"
close $stream

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::format_time [sta::worst_slack_cmd max] 4]
set hold [sta::format_time [sta::worst_slack_cmd min] 4]
set report $::env(HUMTRIM_REPORT)
set stream [open $report.part w]
puts $stream "corner $corner"
puts $stream "setup_slack_ns $setup"
puts $stream "hold_slack_ns $hold"
close $stream
file rename -force $report.part $report
