# Place and route the uvkeep demonstration block with OpenROAD (uvkeep library
# specification, sections 4.6 and 6). Run as `openroad -exit -no_init place_route.tcl` in
# the run folder; inputs come from the environment (set by uvkeep.block.flow):
#   UVK_TECH_LEF  the kit's technology LEF     UVK_SITE_LEF  the project's SITE fragment
#   UVK_CELL_LEF  the project's cell LEF       UVK_NETLIST   gate-level Verilog, UVK_TOP
#   UVK_LIB       the typical-corner Liberty file
#   UVK_SITE, UVK_TAP, UVK_FILL                site and row-cell names
#   UVK_RAIL_WIDTH  followpins width (um), the cells' rail width
#   UVK_TRACK_PITCH li1/met1 y pitch (um)      UVK_TAP_DIST tap column distance (um)
#   UVK_PIN_PITCH_X, UVK_PIN_OFFSET_X  the template's li1 pin grid in x (um)
# Each stage prints "UVK_STAGE <name> <seconds>" for the flow's timing table.

proc env_or_die {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: UVK: environment variable $name not set"
    exit 2
  }
  return $::env($name)
}

set t_last [expr {[clock milliseconds] / 1000.0}]
proc stage {name} {
  set now [expr {[clock milliseconds] / 1000.0}]
  puts [format "UVK_STAGE %s %.3f" $name [expr {$now - $::t_last}]]
  set ::t_last $now
}

set_thread_count 1

read_lef [env_or_die UVK_TECH_LEF]
read_lef [env_or_die UVK_SITE_LEF]
read_lef [env_or_die UVK_CELL_LEF]
read_liberty [env_or_die UVK_LIB]
read_verilog [env_or_die UVK_NETLIST]
link_design [env_or_die UVK_TOP]
stage read

# Floorplan: rows of the project's own site, alternately flipped about x.
# Core margins on the site grid: one row height below and above, nine sites each side.
initialize_floorplan -utilization 35 -aspect_ratio 1.0 -core_space {4.08 4.08 4.14 4.14} \
  -site [env_or_die UVK_SITE]
# li1 and met1: the template's pin grid and 12 tracks per row; met1 x and met2 to met5 as
# the kit's routing pitches.
set pitch [env_or_die UVK_TRACK_PITCH]
make_tracks li1  -x_offset [env_or_die UVK_PIN_OFFSET_X] -x_pitch [env_or_die UVK_PIN_PITCH_X] \
  -y_offset [expr {$pitch / 2}] -y_pitch $pitch
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset [expr {$pitch / 2}] -y_pitch $pitch
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
stage floorplan

# Well taps: LU.2/LU.3 want every diffusion within 15 um of a tap.
tapcell -tapcell_master [env_or_die UVK_TAP] -distance [env_or_die UVK_TAP_DIST]
stage tapcell

# Power: met1 followpins on the cells' rails, met2 straps joining the rows, block pins on
# the straps.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met2}
add_pdn_stripe -grid core -layer met1 -width [env_or_die UVK_RAIL_WIDTH] -followpins
add_pdn_stripe -grid core -layer met2 -width 0.48 -pitch 9.2 -offset 2.3 \
  -extend_to_core_ring
add_pdn_connect -grid core -layers {met1 met2}
pdngen
stage pdn

place_pins -hor_layers met3 -ver_layers met2
stage pins

# Target density: 0.6, or more where the cells need it (small blocks, where the taps take
# a large share of the rows): 0.1 above the movable cells' share of the free area.
set block [ord::get_db_block]
set core [$block getCoreArea]
set free [expr {double([$core dx]) * [$core dy]}]
set movable 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set a [expr {double([$m getWidth]) * [$m getHeight]}]
  if {[$inst isFixed]} { set free [expr {$free - $a}] } else { set movable [expr {$movable + $a}] }
}
set density [expr {min(1.0, max(0.6, $movable / $free + 0.1))}]
puts [format "UVK_DENSITY %.3f" $density]
global_placement -density $density -skip_initial_place
stage global_placement
detailed_placement
check_placement -verbose
filler_placement [env_or_die UVK_FILL]
global_connect
check_placement -verbose
stage detailed_placement

global_route
stage global_route
detailed_route -output_drc route_drc.rpt -droute_end_iter 64 -or_seed 1 -verbose 0
puts "UVK_ROUTE_DRC [detailed_route_num_drvs]"
stage detailed_route

write_def block.def
write_verilog -include_pwr_gnd block_pg.v
write_verilog -remove_cells [list [env_or_die UVK_TAP] [env_or_die UVK_FILL]] block.v
stage write

puts "UVK_DONE"
