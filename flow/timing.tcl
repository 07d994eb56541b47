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
foreach {from to} [list [get_ports {d[*]}] [all_registers -data_pins] [all_registers -clock_pins] [get_ports {addr[*]}]] {
  foreach delay {max min} {
    if { [llength [find_timing_paths -path_delay $delay -from $from -to $to]] == 0 } {
      error "no $delay path from [get_full_name [lindex $from 0]] to [get_full_name [lindex $to 0]]"
    }
  }
}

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
