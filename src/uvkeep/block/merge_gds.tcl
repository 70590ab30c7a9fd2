# Merge the routed DEF with the cells' GDS in Magic (uvkeep library specification, 4.6).
# Run as `magic -dnull -noconsole -rcfile <kit magicrc> merge_gds.tcl` in the run folder;
# inputs from the environment (set by uvkeep.block.flow):
#   UVK_TECH_LEF  the kit's technology LEF (its vias)    UVK_CELL_GDS  the cells' GDS files
#   UVK_DEF       the routed DEF                         UVK_TOP       the block's name
#   UVK_OUT_GDS   the merged GDS written here
# The cells are read read-only so that their GDS is written back unchanged.

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: UVK: environment variable $name not set"
    quit -noprompt
  }
  return $::env($name)
}

if {[catch {
  drc off
  crashbackups stop
  lef read [need UVK_TECH_LEF]
  gds readonly true
  gds rescale false
  foreach f [need UVK_CELL_GDS] { gds read $f }
  def read [need UVK_DEF]
  load [need UVK_TOP]
  select top cell
  gds write [need UVK_OUT_GDS]
  puts "UVK_MERGED [need UVK_OUT_GDS]"
} err]} {
  puts "Error: UVK: $err"
}
quit -noprompt
