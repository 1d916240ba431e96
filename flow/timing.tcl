# Timing of the routed encoder at one library corner, with on-chip variation

foreach name {DERATE_PCT} {
  if { ![info exists ::env($name)] } {
    error "timing.tcl: $name is not set"
  }
}
source [file join [file dirname [info script]] load_design.tcl]
report_parasitic_annotation

if { ![check_setup -verbose] } {
  error "timing.tcl: the constraints leave part of the design untimed"
}

# On-chip variation
set derate [expr {$::env(DERATE_PCT) / 100.0}]
foreach delay {-cell_delay -net_delay} {
  set_timing_derate $delay -early [expr {1.0 - $derate}]
  set_timing_derate $delay -late [expr {1.0 + $derate}]
}

report_checks -path_delay min_max -group_path_count 3 -fields {slew capacitance fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
puts "derate_pct = $::env(DERATE_PCT)"
