# Magic full DRC of one cell read from GDS.
# Environment: UVKEEP_GDS (the GDS file), UVKEEP_TOP (its top cell).
# Prints "UVKEEP_DRC_COUNT n", one "UVKEEP_DRC_BOX {rule} x0 y0 x1 y1" (um) per error box,
# and "UVKEEP_DONE" last; any Tcl error stops the script before that line.

set gds $env(UVKEEP_GDS)
set top $env(UVKEEP_TOP)

gds read $gds
# Check before `load`: the rc file puts the kit's .mag folder on the search path, and
# `load` of a missing name would open an empty or a kit cell.
if {[cellname list exists $top] == 0} {
    puts "UVKEEP_ERROR no cell $top in $gds"
    quit -noprompt
}
load $top
# Errors of width rules on derived layers can lie outside the cell's bounding box, and
# `drc listall why` lists only errors under the box: check and list a margin around it.
select top cell
set margin [expr {int(20.0 / [cif scale out])}]
set bb [box values]
box values [expr {[lindex $bb 0] - $margin}] [expr {[lindex $bb 1] - $margin}] \
           [expr {[lindex $bb 2] + $margin}] [expr {[lindex $bb 3] + $margin}]

drc style drc(full)
if {[drc list style] != "drc(full)"} {
    puts "UVKEEP_ERROR DRC style is [drc list style], not drc(full)"
    quit -noprompt
}
drc check
drc catchup

# `drc list count total` returns the count of the top cell with its subcells;
# `drc count total` only prints, and `drc listall count` miscounts hierarchies.
puts "UVKEEP_DRC_COUNT [drc list count total]"

set scale [cif scale out]
foreach {rule boxes} [drc listall why] {
    foreach box $boxes {
        set um {}
        foreach v $box { lappend um [format %.3f [expr {$v * $scale}]] }
        puts "UVKEEP_DRC_BOX [list $rule] [join $um { }]"
    }
}
puts "UVKEEP_DONE"
quit -noprompt
