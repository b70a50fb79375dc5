# LEF abstract of a layout
#
# Run from the repository's root in Magic's batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
# DRAINSHIFT_LAYOUT names the .mag file and DRAINSHIFT_LEF the abstract to
# write. Every port label becomes a pin on its own metal, and -hide turns
# all other geometry into obstruction, so a router sees no inner wire. The
# script prints "lef: wrote FILE", or "lef: error ..." and writes nothing.

set root [file dirname [file dirname [file normalize [info script]]]]
set layout [expr {[info exists env(DRAINSHIFT_LAYOUT)] ? $env(DRAINSHIFT_LAYOUT) : "build/shifter/shifter.mag"}]
set path [expr {[info exists env(DRAINSHIFT_LEF)] ? $env(DRAINSHIFT_LEF) : "build/shifter/shifter.lef"}]

set failed [catch {
    # Load the layout with its leaves
    if {![file exists $layout]} {
        error "there is no layout $layout"
    }
    addpath [file join $root layout leaf]
    load [file rootname $layout]
    select top cell
    snap internal

    # Size the macro to the GDS's bounding box
    # Magic's GDS output grows implants past the drawn cell, such as those
    # around the body-bias resistor, and a neighbour must clear them too,
    # so the abstract takes the box that layout/area.py reads from the GDS.
    set gds [file rootname $path].gds
    gds write $gds
    set output [exec klayout -zz -rd gds=$gds -r [file join $root layout area.py]]
    if {![regexp -line {^bbox: \S+ (\S+) (\S+) (\S+) (\S+)$} $output -> x0 y0 x1 y1]} {
        error "layout/area.py gave no bounding box: $output"
    }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    property FIXED_BBOX [box values]

    # Write the abstract
    lef write $path -hide
    if {![file exists $path]} {
        error "Magic wrote no $path"
    }
} message]
if {$failed} {
    file delete $path
    puts "lef: error $message"
} else {
    puts "lef: wrote $path"
}
quit -noprompt
