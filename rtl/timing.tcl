# ----------------------------------------------------------------------------
# timing.tcl : divider-domain timing of the synthesised logic at ss
# ----------------------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design fridtc_ctrl

create_clock -name clk_div -period 8.9  [get_ports clk_div]
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
set_clock_groups -asynchronous -group clk_div -group clk_ref
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------ register groups
# The synthesised netlist keeps the register names on the nets their flops
# drive, so each group is found from its Q nets.
proc register_inputs {pattern} {
  set ends {}
  foreach net [get_nets -quiet $pattern] {
    foreach pin [get_pins -of_objects $net -filter "direction == output"] {
      set data [get_pins -quiet [get_full_name [get_cells -of_objects $pin]]/D]
      if {[llength $data]} { lappend ends $data }
    }
  }
  return $ends
}

set groups {
  modulator.dtc_code
  modulator.sum_part
  modulator.carry_part
  modulator.lead
  modulator.div_p
  tracking.gain
  tracking.decisions
}

foreach group $groups {
  set ends [register_inputs "$group\[*\]"]
  if {![llength $ends]} {
    puts "timing: no registers of $group in the netlist"
    exit 1
  }
  puts "---------------------------------------------------------------- $group, [llength $ends] bits"
  report_checks -path_delay max -to $ends -format end -digits 3
}

puts "---------------------------------------------------------------- worst clk_div path into dtc_code"
report_checks -path_delay max -to [register_inputs {modulator.dtc_code[*]}] -digits 3
