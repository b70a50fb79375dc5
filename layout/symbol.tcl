# xschem symbol from a layout's ports
#
# Run from the repository's root in Magic's batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/symbol.tcl
# DRAINSHIFT_LAYOUT names the .mag file and DRAINSHIFT_SYMBOL the symbol to
# write. The pins follow the layout's port numbers. Inputs go on the left,
# outputs on the right, power on top, and ground and the other bidirectional
# ports at the bottom. The script prints one line per pin and a last line
# "symbol: wrote FILE", or "symbol: error ..." and writes nothing.

namespace eval ::symbol {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Pin spacing and stub length, in xschem units
    variable pitch 40
    variable stub 20
}

# Return the layout's ports in port order, each as {name class use}
proc ::symbol::ports {} {
    set ports {}
    set index [port first]
    for {set count 0} {[string is integer -strict $index] && $index >= 0 && $count < 1000} {incr count} {
        lappend ports [list [port $index name] [port $index class] [port $index use]]
        set index [port $index next]
    }
    if {![llength $ports]} {
        error "the layout has no port labels"
    }
    return $ports
}

# Return the side of the symbol that a port goes on
proc ::symbol::side {class use} {
    if {$class eq "input"} {
        return left
    }
    if {$class eq "output"} {
        return right
    }
    if {$use eq "power"} {
        return top
    }
    return bottom
}

# Return the offsets of count pins centred on zero
proc ::symbol::spread {count} {
    variable pitch
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend offsets [expr {round(($i - ($count - 1) / 2.0) * $pitch)}]
    }
    return $offsets
}

# Write the symbol and return its pin lines
proc ::symbol::write {layout path} {
    variable pitch
    variable stub

    # Load the layout with its leaves
    variable root
    addpath [file join $root layout leaf]
    if {![file exists $layout]} {
        error "there is no layout $layout"
    }
    load [file rootname $layout]
    set cell [file rootname [file tail $layout]]

    # Select the cell, since Magic's port commands read the selection
    select top cell

    # Sort the ports onto the four sides
    set ports [ports]
    set sides {left {} right {} top {} bottom {}}
    foreach port $ports {
        lassign $port name class use
        dict lappend sides [side $class $use] $name
    }

    # Size the body to the busiest sides
    set across [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]], 2)}]
    set along [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]], 2)}]
    set width [expr {($across + 1) * $pitch / 2}]
    set height [expr {($along + 1) * $pitch / 2}]

    # Place each pin at the end of its stub
    set place {}
    dict for {where names} $sides {
        foreach name $names offset [spread [llength $names]] {
            switch -- $where {
                left   {dict set place $name [list [expr {-$width - $stub}] $offset [expr {-$width}] $offset]}
                right  {dict set place $name [list [expr {$width + $stub}] $offset $width $offset]}
                top    {dict set place $name [list $offset [expr {-$height - $stub}] $offset [expr {-$height}]]}
                bottom {dict set place $name [list $offset [expr {$height + $stub}] $offset $height]}
            }
        }
    }

    # Write the header, the body and the pins in port order
    set lines [list "v {xschem version=3.4.7 file_version=1.2" \
        "* $cell: written by drainshift symbol from the port labels of [file tail $layout]" "}" \
        "G {}" "K {type=subcircuit" {format="@name @pinlist @symname"} {template="name=x1"} "}" \
        "V {}" "S {}" "E {}"]
    lappend lines "L 4 [expr {-$width}] [expr {-$height}] $width [expr {-$height}] {}" \
        "L 4 $width [expr {-$height}] $width $height {}" \
        "L 4 [expr {-$width}] $height $width $height {}" \
        "L 4 [expr {-$width}] [expr {-$height}] [expr {-$width}] $height {}"
    set number 0
    set report {}
    foreach port $ports {
        lassign $port name class use
        lassign [dict get $place $name] x y inner_x inner_y
        set direction [dict get {input in output out bidirectional inout} $class]
        incr number
        lappend lines "L 4 $x $y $inner_x $inner_y {}" \
            [format "B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s sim_pinnumber=%d}" \
                [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $name $direction $number]
        set where [side $class $use]
        switch -- $where {
            left   {lappend lines "T {$name} [expr {$inner_x + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}"}
            right  {lappend lines "T {$name} [expr {$inner_x - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}"}
            top    {lappend lines "T {$name} $x [expr {$inner_y + 4}] 0 0 0.2 0.2 {hcenter=true}"}
            bottom {lappend lines "T {$name} $x [expr {$inner_y - 16}] 0 0 0.2 0.2 {hcenter=true}"}
        }
        lappend report "symbol: pin $number $name $direction $where"
    }
    lappend lines "T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}" \
        "T {@name} [expr {$width + 5}] [expr {-$height - 16}] 0 0 0.2 0.2 {}"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $report
}

# Run, and print an error line instead of writing on any failure
set layout [expr {[info exists env(DRAINSHIFT_LAYOUT)] ? $env(DRAINSHIFT_LAYOUT) : "build/shifter/shifter.mag"}]
set path [expr {[info exists env(DRAINSHIFT_SYMBOL)] ? $env(DRAINSHIFT_SYMBOL) : "build/shifter/shifter.sym"}]
if {[catch {::symbol::write $layout $path} lines]} {
    file delete $path
    puts "symbol: error $lines"
} else {
    puts [join $lines \n]
    puts "symbol: wrote $path"
}
quit -noprompt
