# Routed encoder into OpenSTA at one Liberty, for timing.tcl and power.tcl

foreach name {LIBERTY NETLIST SPEF SDC} {
  if { ![info exists ::env($name)] } {
    error "[file tail [info script]]: $name is not set"
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design clare_encoder
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
