# Parasitics of the routed block at one RC corner with OpenRCX and the kit's rule set
# (uvkeep library specification, section 5.1). One OpenROAD run per RC corner, so that
# each SPEF comes from its own process-corner definition. Inputs from the environment:
#   UVK_TECH_LEF UVK_SITE_LEF UVK_CELL_LEF  as for place_route.tcl
#   UVK_DEF  the routed DEF    UVK_RC  RC corner name    UVK_RC_RULE  OpenRCX rule set
#   UVK_SPEF the SPEF written

proc env_or_die {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: UVK: environment variable $name not set"
    exit 2
  }
  return $::env($name)
}

read_lef [env_or_die UVK_TECH_LEF]
read_lef [env_or_die UVK_SITE_LEF]
read_lef [env_or_die UVK_CELL_LEF]
read_def [env_or_die UVK_DEF]
define_process_corner -ext_model_index 0 [env_or_die UVK_RC]
extract_parasitics -ext_model_file [env_or_die UVK_RC_RULE]
write_spef [env_or_die UVK_SPEF]
puts "UVK_SPEF [env_or_die UVK_RC] [env_or_die UVK_RC_RULE] [env_or_die UVK_SPEF]"
puts "UVK_DONE"
