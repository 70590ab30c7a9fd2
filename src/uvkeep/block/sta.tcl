# Time the routed demonstration block at one corner with OpenSTA (uvkeep library
# specification, sections 4.6 and 5.1). `sta` takes no script arguments: inputs come from
# the environment (set by uvkeep.block.flow):
#   UVK_CORNER  corner name     UVK_LIB   the corner's Liberty file
#   UVK_RC      RC corner       UVK_SPEF  OpenRCX parasitics of that RC corner
#   UVK_NETLIST routed Verilog (no power, no tap or fill cells)    UVK_TOP  block name
#   UVK_SDC     the block's SDC (clock, I/O delays, load, limits, derates)
#   UVK_SUPPLY_PORTS  the block's supply ports (no timing)
# Markers for the flow: UVK_READ, UVK_DISABLED_BEGIN/END, UVK_WORST_SETUP, UVK_WORST_HOLD, UVK_UNCONSTRAINED,
# UVK_CHECK_SETUP_BEGIN/END, UVK_VIOLATORS, UVK_DONE.

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: UVK: environment variable $name not set"
    exit 2
  }
  return $::env($name)
}

puts "UVK_CORNER [need UVK_CORNER] rc=[need UVK_RC] lib=[need UVK_LIB] spef=[need UVK_SPEF] sdc=[need UVK_SDC]"
read_liberty [need UVK_LIB]
read_verilog [need UVK_NETLIST]
link_design [need UVK_TOP]
read_spef [need UVK_SPEF]
read_sdc [need UVK_SDC]
puts "UVK_READ"
puts "UVK_DISABLED_BEGIN"
report_disabled_edges
puts "UVK_DISABLED_END"

report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 4
report_checks -path_delay min -fields {slew cap input_pins fanout} -digits 4
report_tns -digits 4

# Worst slack of setup (max) and hold (min) checks over every path.
puts "UVK_WORST_SETUP [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "UVK_WORST_HOLD [sta::format_time [sta::worst_slack_cmd min] 6]"

# Ports with no timing check. Supply ports (UVK_SUPPLY_PORTS) carry no signal and are
# left out here; the flow also reads check_setup's list below and leaves out only those.
set supplies [need UVK_SUPPLY_PORTS]
set unconstrained 0
proc report_unconstrained {ports dir word} {
  foreach port $ports {
    set name [get_full_name $port]
    if {[lsearch -exact $::supplies $name] >= 0} { continue }
    foreach kind {max min} {
      set paths [find_timing_paths $dir $port -path_delay $kind -unconstrained]
      set checked 0
      foreach p $paths { if {![$p is_unconstrained]} { set checked 1 } }
      if {!$checked} {
        puts "UVK_UNCONSTRAINED_PATH $word $name ($kind)"
        incr ::unconstrained
      }
    }
  }
}
report_unconstrained [all_outputs] -to to
report_unconstrained [all_inputs] -from from
puts "UVK_UNCONSTRAINED $unconstrained"
puts "UVK_CHECK_SETUP_BEGIN"
check_setup -verbose
puts "UVK_CHECK_SETUP_END"

# Slew, capacitance and fanout limits (max transition and max fanout from the SDC).
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
set viol [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                + [sta::max_fanout_violation_count]}]
puts "UVK_VIOLATORS $viol"
puts "UVK_DONE"
