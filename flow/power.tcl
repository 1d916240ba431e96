# Power of the routed encoder from the typical Liberty

foreach name {LIBERTY NETLIST SPEF SDC INPUT_ACTIVITY POWER_JSON} {
  if { ![info exists ::env($name)] } {
    error "power.tcl: $name is not set"
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design clare_encoder
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Activity
# clk toggles every period from the SDC. The reset and the test enable hold still
# in operation, and capture and the decisions change once per measurement.
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports {capture t[*]}] -activity $::env(INPUT_ACTIVITY)

report_power
report_power -format json -digits 6 > $::env(POWER_JSON)
