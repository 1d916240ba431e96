# Power of the routed encoder from the typical Liberty

foreach name {INPUT_ACTIVITY POWER_JSON} {
  if { ![info exists ::env($name)] } {
    error "power.tcl: $name is not set"
  }
}
source [file join [file dirname [info script]] load_design.tcl]

# Activity
# clk toggles every period from the SDC. The reset and the test enable hold still
# in operation, and capture and the decisions change once per measurement.
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports {capture t[*]}] -activity $::env(INPUT_ACTIVITY)

report_power
report_power -format json -digits 6 > $::env(POWER_JSON)
