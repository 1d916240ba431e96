# Timing of the routed encoder at one library corner, with on-chip variation

foreach name {DERATE_PCT DERATED_SDC} {
  if { ![info exists ::env($name)] } {
    error "timing.tcl: $name is not set"
  }
}
source [file join [file dirname [info script]] load_design.tcl]
puts "liberty: $::env(LIBERTY)"
report_parasitic_annotation

if { ![check_setup -verbose] } {
  error "timing.tcl: the constraints leave part of the design untimed"
}

puts "setup_slack_underated_ns = [worst_slack -max]"
puts "hold_slack_underated_ns = [worst_slack -min]"

# On-chip variation
# The constraints are written back after the derate, and the figures read the
# factors from that file, not from what was asked for here.
set derate [expr {$::env(DERATE_PCT) / 100.0}]
foreach delay {-cell_delay -net_delay} {
  set_timing_derate $delay -early [expr {1.0 - $derate}]
  set_timing_derate $delay -late [expr {1.0 + $derate}]
}
write_sdc -no_timestamp $::env(DERATED_SDC)

report_checks -path_delay min_max -group_path_count 3 -fields {slew capacitance fanout}
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"

# Electrical checks, each between markers so that an empty list still reads as a list
foreach check {max_slew max_capacitance max_fanout} {
  puts "begin $check violators"
  report_check_types -$check -violators
  puts "end $check violators"
}
