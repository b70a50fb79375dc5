# Drawing primitives of the tilers
#
# Sourced by a tiler running in Magic. The procedures paint rectangles,
# contacts and wires in um, place leaf cells, and draw and strap rows of
# mirrored fingers. Coordinates are in um.

namespace eval ::primitives {
    variable leaves [file join [file dirname [file normalize [info script]]] leaf]

    # Gate and resistor layers as Magic writes them, and the kind each draws
    variable kind_of_layer {
        nmos nfet_01v8
        nmoslvt nfet_01v8_lvt
        pmos pfet_01v8
        pmoslvt pfet_01v8_lvt
        xpolyres res_xhigh_po_0p35
    }

    # Tap and ring pitch
    variable pitch 0.48

    # Width of a supply strap on metal4, which holds one via4 of a grid's
    # metal5 stripe with its enclosure
    variable strap_width 1.6

    namespace export unit rect clear place mcon via via2 wire2 track label_on drawn check_size \
        find_leaf row columns band strip_centre strap via_column gate_contact strap_out \
        limiter_rows limiters read_cell start_cell dnwell_size pocket_wells dnwell_ring ptap_ring \
        pocket_straps pocket_inputs main \
        input_pmos save_cell Unpath vacant via_stack pin_pad keepout output_edge stack_site preferred_site supply_strap span_steps
}

# Convert um to internal units (5 nm)
proc ::primitives::unit {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one rectangle
proc ::primitives::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { lassign [list $x0 $x1] x1 x0 }
    if {$y1 < $y0} { lassign [list $y0 $y1] y1 y0 }
    box values [unit $x0] [unit $y0] [unit $x1] [unit $y1]
    paint $layer
}

# Erase one layer from a rectangle
proc ::primitives::clear {layer x0 y0 x1 y1} {
    box values [unit $x0] [unit $y0] [unit $x1] [unit $y1]
    erase $layer
}

# Place a leaf so that its origin lands on (x, y)
proc ::primitives::place {leaf orientation x y} {
    return [getcell $leaf $orientation child 0 0 parent [unit $x] [unit $y]]
}

# Drop an mcon with its metal1 pad, wider along x
proc ::primitives::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Drop a via1 with metal1 and metal2 pads, long along x or y
proc ::primitives::via {x y {along x}} {
    if {$along eq "x"} {
        set dx 0.16
        set dy 0.13
    } else {
        set dx 0.13
        set dy 0.16
    }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via2 with its metal2 pad, long along y, and its metal3 pad
proc ::primitives::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a metal2 wire of 0.26 um through a list of points
proc ::primitives::wire2 {args} {
    set half 0.13
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        rect metal2 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Run a metal3 track at y through the x of its pins, with a via2 on each
#
# Each pin is a metal2 point (x, y) that a metal2 stub joins to the track.
proc ::primitives::track {y pins} {
    set xs {}
    foreach {x from} $pins {
        lappend xs $x
        rect metal2 [expr {$x - 0.14}] [expr {min($y, $from)}] [expr {$x + 0.14}] [expr {max($y, $from)}]
        via2 $x $y
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.17}] [expr {$y - 0.17}] [expr {[lindex $xs end] + 0.17}] [expr {$y + 0.17}]
}

# Label a port or a net on metal painted in the top cell
proc ::primitives::label_on {name layer x0 y0 x1 y1 {index ""} {class ""} {use ""}} {
    rect $layer $x0 $y0 $x1 $y1
    box values [unit $x0] [unit $y0] [unit $x1] [unit $y1]
    label $name c $layer
    if {$index ne ""} {
        port make $index
        port class $class
        port use $use
    }
}

# Read the kind and drawn size of a leaf from its .mag file
#
# A transistor's w and l are the height and width of its gate. For the
# resistor, Magic reports l as the uhrpoly body plus 0.16 um. A leaf that
# draws no device, such as a tap, gives an empty result.
proc ::primitives::drawn {leaf} {
    variable leaves
    variable kind_of_layer
    set path [file join $leaves $leaf.mag]
    if {![file readable $path]} {
        error "leaf $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set scale 0.01
    set section ""
    set box {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {[dict exists $kind_of_layer $section]} {
                if {![llength $box]} {
                    set box [list $x0 $y0 $x1 $y1]
                } else {
                    lassign $box a b c d
                    set box [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] \
                        [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
                }
                set layer $section
            }
        }
    }
    if {![llength $box]} {
        return {}
    }
    lassign $box x0 y0 x1 y1
    set width [expr {round(($x1 - $x0) * $scale * 1000) / 1000.0}]
    set height [expr {round(($y1 - $y0) * $scale * 1000) / 1000.0}]
    set kind [dict get $kind_of_layer $layer]
    if {$layer eq "xpolyres"} {
        return [dict create kind $kind w $width l [expr {$height + 0.16}]]
    }
    return [dict create kind $kind w $height l $width]
}

# Check that a record's size matches a leaf's drawn size
proc ::primitives::check_size {what leaf w l} {
    set size [drawn $leaf]
    if {![llength $size]} {
        error "leaf $leaf has no gate or resistor body"
    }
    if {$w ne "" && abs($w - [dict get $size w]) > 1e-6} {
        error "$what has w = $w um but leaf $leaf is drawn with w = [dict get $size w] um"
    }
    if {abs($l - [dict get $size l]) > 1e-6} {
        error "$what has l = $l um but leaf $leaf is drawn with l = [dict get $size l] um"
    }
    return $size
}

# Find the transistor leaf drawn with a device's kind, w and l
proc ::primitives::find_leaf {what kind w l} {
    variable leaves
    set found {}
    set sizes {}
    foreach path [lsort [glob -nocomplain -directory $leaves *.mag]] {
        set leaf [file rootname [file tail $path]]
        set size [drawn $leaf]
        if {![llength $size] || [dict get $size kind] ne $kind} {
            continue
        }
        lappend sizes "[dict get $size w] x [dict get $size l] in $leaf"
        if {abs($w - [dict get $size w]) < 1e-6 && abs($l - [dict get $size l]) < 1e-6} {
            lappend found $leaf
        }
    }
    if {![llength $found]} {
        if {![llength $sizes]} {
            error "$what has kind $kind, which has no leaf"
        }
        error "$what has w = $w um and l = $l um, but no $kind leaf is drawn at that size\
            (drawn: [join $sizes {, }])"
    }
    if {[llength $found] > 1} {
        error "$what matches more than one leaf: [join $found {, }]"
    }
    return [lindex $found 0]
}

# Place a row of fingers and return its geometry
#
# Neighbouring fingers are mirrored so that they share a contact column.
# With first = source the columns run S D S D ..., with first = drain
# D S D S .... The gate contact stands 0.19 um off an n-channel finger and
# 0.235 um off a p-channel one, as the leaves draw it.
proc ::primitives::row {leaf count w l x y {first source}} {
    set gap [expr {[string match nfet* $leaf] ? 0.19 : 0.235}]
    set step [expr {$l + 0.28}]
    set width [expr {$l + 0.56}]
    for {set k 0} {$k < $count} {incr k} {
        set left [expr {$x + $k * $step}]
        if {($k % 2 == 0) == ($first eq "source")} {
            place $leaf 0 $left $y
        } else {
            place $leaf h [expr {$left + $width}] $y
        }
    }

    # Columns and their kinds
    set columns {}
    for {set j 0} {$j <= $count} {incr j} {
        set kind [expr {($j % 2 == 0) == ($first eq "source") ? "S" : "D"}]
        lappend columns [list [expr {$x + $j * $step + 0.14}] $kind]
    }
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        lappend gates [expr {$x + $k * $step + 0.28 + $l / 2.0}]
    }

    # Pad bands, gate strip and poly pad
    set bands [dict create S [list $y [expr {$y + 0.38}]] \
        D [list [expr {$y + $w - 0.38}] [expr {$y + $w}]]]
    set strip [list [expr {$y + $w + $gap}] [expr {$y + $w + $gap + 0.17}]]
    set pad [list [expr {$y + $w + $gap - 0.08}] [expr {$y + $w + $gap + 0.25}]]
    set geometry [dict create x0 $x x1 [expr {$x + $count * $step + 0.28}] \
        y0 $y y1 [expr {$y + $w}] columns $columns gates $gates bands $bands \
        strip $strip pad $pad count $count]

    # Join the gates with a poly bar and an li1 strip
    set first_gate [lindex $gates 0]
    set last_gate [lindex $gates end]
    rect poly [expr {$first_gate - 0.215}] [lindex $pad 0] [expr {$last_gate + 0.215}] [lindex $pad 1]
    rect locali [expr {$first_gate - 0.215}] [lindex $strip 0] \
        [expr {$last_gate + 0.215}] [lindex $strip 1]
    return $geometry
}

# Return the x of the columns of one kind
proc ::primitives::columns {geometry kind} {
    set found {}
    foreach column [dict get $geometry columns] {
        lassign $column x type
        if {$type eq $kind} {
            lappend found $x
        }
    }
    return $found
}

# Return the bottom, top or centre of a row's pad band
proc ::primitives::band {geometry kind {which centre}} {
    lassign [dict get $geometry bands $kind] bottom top
    switch -- $which {
        bottom { return $bottom }
        top { return $top }
        default { return [expr {($bottom + $top) / 2.0}] }
    }
}

# Return the centre of a row's gate strip
proc ::primitives::strip_centre {geometry} {
    lassign [dict get $geometry strip] bottom top
    return [expr {($bottom + $top) / 2.0}]
}

# Strap the columns of one kind with metal1, from x0 to x1 at least
proc ::primitives::strap {geometry kind {x0 ""} {x1 ""}} {
    set xs [columns $geometry $kind]
    set left [expr {[lindex $xs 0] - 0.115}]
    set right [expr {[lindex $xs end] + 0.115}]
    if {$x0 ne ""} { set left [expr {min($left, $x0)}] }
    if {$x1 ne ""} { set right [expr {max($right, $x1)}] }
    rect metal1 $left [band $geometry $kind bottom] $right [band $geometry $kind top]
}

# Pick the column of the other kind nearest one end of a strap
#
# A via there sits clear of the strap's own mcons.
proc ::primitives::via_column {geometry kind side} {
    set other [expr {$kind eq "S" ? "D" : "S"}]
    set xs [columns $geometry $other]
    return [lindex $xs [expr {$side eq "left" ? 0 : "end"}]]
}

# Bring a row's gate strip out past one end to an mcon and a via1
#
# The contact stands distance um past the row's end, so that its pads
# clear the row's own straps. Return the via's centre.
proc ::primitives::gate_contact {geometry side distance} {
    lassign [dict get $geometry strip] bottom top
    set y [expr {($bottom + $top) / 2.0}]
    if {$side eq "right"} {
        set x [expr {[dict get $geometry x1] + $distance}]
        rect locali [lindex [dict get $geometry gates] end] $bottom [expr {$x + 0.145}] $top
    } else {
        set x [expr {[dict get $geometry x0] - $distance}]
        rect locali [expr {$x - 0.145}] $bottom [lindex [dict get $geometry gates] 0] $top
    }
    mcon $x $y
    via $x $y y
    return [list $x $y]
}

# Strap the columns of one kind outside their row, from x0 to x1 at least
#
# The source and drain pads of a 0.42 um finger overlap in height, so a
# strap along the pads would short them. Each source column runs down to
# a strap 0.1 um below the diffusion, and each drain column up to a strap
# 0.1 um above it, which passes under the gate strip's li1. Return the
# strap's centre.
proc ::primitives::strap_out {geometry kind {x0 ""} {x1 ""}} {
    set y0 [dict get $geometry y0]
    set y1 [dict get $geometry y1]
    if {$kind eq "S"} {
        set bottom [expr {$y0 - 0.46}]
        set top [expr {$y0 - 0.10}]
        lassign [list $bottom [expr {$y0 + 0.38}]] reach_bottom reach_top
    } else {
        set bottom [expr {$y1 + 0.10}]
        set top [expr {$y1 + 0.40}]
        lassign [list [expr {$y1 - 0.38}] $top] reach_bottom reach_top
    }
    set xs [columns $geometry $kind]
    foreach x $xs {
        rect metal1 [expr {$x - 0.115}] $reach_bottom [expr {$x + 0.115}] $reach_top
    }
    set left [expr {[lindex $xs 0] - 0.115}]
    set right [expr {[lindex $xs end] + 0.115}]
    if {$x0 ne ""} { set left [expr {min($left, $x0)}] }
    if {$x1 ne ""} { set right [expr {max($right, $x1)}] }
    rect metal1 $left $bottom $right $top
    return [expr {($bottom + $top) / 2.0}]
}

# Plan one row per limiter stage from the bottom up, MP3's below MP4's
#
# Every finger and every stage of a limiter is drawn on its own, as the
# netlist writer lists it, so a limiter of f fingers of s stages takes
# f x s rows. The stages of a finger lie in neighbouring rows, 1.3 um apart.
proc ::primitives::limiter_rows {fingers stages y} {
    set rows {}
    foreach name {MP3 MP4} {
        for {set finger 1} {$finger <= [dict get $fingers $name]} {incr finger} {
            for {set stage 1} {$stage <= [dict get $stages $name]} {incr stage} {
                lappend rows [list $name $finger $stage $y]
                set y [expr {$y + 1.30}]
            }
        }
    }
    return $rows
}

# Draw the limiter rows planned by limiter_rows, and join their gates
#
# Each stage is turned the other way from the one before, so that a short
# li1 link at one end joins its source to the next stage's drain. The first
# stage's drain joins its bus at x_bus (MP3) or x_bus4 (MP4) on metal1, and
# the last stage's source runs on li1 to an n-tap at x_left_link or
# x_right_link, whichever side it ends on. An li1 line at the gates'
# middle joins every row's gate strip. The leaves, widths, lengths and
# stage counts are the caller's arrays. Return the top of each bus's
# drain ties, the gate strips' bottoms and the gate line's x.
proc ::primitives::limiters {rows leaf_array w_array l_array s_array x_limiter x_bus x_bus4 x_left_link x_right_link} {
    upvar 1 $leaf_array leaf_name $w_array w $l_array l $s_array s
    set x_left_column [expr {$x_limiter + 0.14}]
    set x_right_column [expr {$x_limiter + $l(MP3) + 0.42}]
    set x_gate_line [expr {$x_limiter + 0.28 + $l(MP3) / 2.0}]
    set drains {MP3 {} MP4 {}}
    set strips {}
    set count [llength $rows]
    for {set r 0} {$r < $count} {incr r} {
        lassign [lindex $rows $r] name finger stage y
        set y_next [lindex $rows [expr {$r + 1}] end]
        set x_bus_of [expr {$name eq "MP3" ? $x_bus : $x_bus4}]
        lappend strips [expr {$y + $w($name) + 0.235}]

        # Turn each stage so that its drain faces the last stage's source
        set drain_left [expr {($stage % 2 == 1) == ($name eq "MP3")}]
        set geometry [row $leaf_name($name) 1 $w($name) $l($name) $x_limiter $y \
            [expr {$drain_left ? "drain" : "source"}]]
        set x_drain [expr {$drain_left ? $x_left_column : $x_right_column}]
        set x_source [expr {$drain_left ? $x_right_column : $x_left_column}]

        # Tie the first stage's drain to its bus
        if {$stage == 1} {
            rect metal1 [expr {min($x_drain, $x_bus_of) - 0.115}] [expr {$y + 0.04}] \
                [expr {max($x_drain, $x_bus_of) + 0.115}] [expr {$y + 0.42}]
            dict lappend drains $name [expr {$y + 0.42}]
        }

        # Link each stage's source to the next stage's drain, and the last to a tap
        if {$stage < $s($name)} {
            rect locali [expr {$x_source - 0.085}] [expr {$y + 0.40}] [expr {$x_source + 0.085}] [expr {$y_next + 0.02}]
        } elseif {$x_source < $x_gate_line} {
            rect locali $x_left_link [expr {$y + 0.06}] [expr {$x_source + 0.085}] [expr {$y + 0.36}]
        } else {
            rect locali [expr {$x_source - 0.085}] [expr {$y + 0.06}] $x_right_link [expr {$y + 0.36}]
        }
    }

    # Join the gates on li1
    set strips [lsort -real $strips]
    rect locali [expr {$x_gate_line - 0.085}] [lindex $strips 0] \
        [expr {$x_gate_line + 0.085}] [expr {[lindex $strips end] + 0.17}]
    return [dict create top_mp3 [tcl::mathfunc::max {*}[dict get $drains MP3]] \
        top_mp4 [tcl::mathfunc::max {*}[dict get $drains MP4]] strips $strips x_gate_line $x_gate_line \
        y_gate [expr {[lindex $strips end] + 0.085}]]
}

# Read a floorplan's record and find each device's leaf
#
# The record must have the load structure that the floorplan draws, the
# first contact columns that its routing expects and one finger of each
# device that it draws as one. Fill the caller's arrays leaf_name, n, s, w,
# l, span and first_of, one entry per device, and return the record.
proc ::primitives::read_cell {root record_path structure expected_first single} {
    upvar 1 leaf_name leaf_name n n s s w w l l span span first_of first_of
    if {![file exists $record_path]} {
        error "record $record_path does not exist"
    }
    foreach part {record netlist} {
        set reader [file join $root lib drainshift $part.tcl]
        if {![file readable $reader]} {
            error "package file $reader is missing"
        }
        uplevel #0 [list source $reader]
    }
    set record [::drainshift::record::read $record_path]
    if {[dict get $record loads] ne $structure} {
        error "record $record_path has [dict get $record loads] loads, but the tiler draws only $structure loads"
    }
    ::drainshift::netlist::match $record

    # Take each row's first column from the netlist writer's table
    foreach {name kind terminals first} [::drainshift::netlist::devices $record] {
        set first_of($name) $first
        if {[dict exists $expected_first $name] && [dict get $expected_first $name] ne $first} {
            error "the netlist table starts $name's row with a $first column, but the floorplan is routed for a [dict get $expected_first $name] column"
        }
    }

    # Find every device's leaf
    dict for {name device} [dict get $record devices] {
        set leaf_name($name) [find_leaf "device $name" [dict get $device kind] \
            [dict get $device w] [dict get $device l]]
        set n($name) [dict get $device fingers]
        set s($name) [dict get $device series]
        set w($name) [dict get $device w]
        set l($name) [dict get $device l]
        set span($name) [expr {$n($name) * ($l($name) + 0.28) + 0.28}]
    }

    # Check what the floorplan can draw
    foreach name $single {
        if {$n($name) != 1} {
            error "device $name has $n($name) fingers, but the tiler draws it as one finger"
        }
    }
    if {$w(MP3) != $w(MP4) || $l(MP3) != $l(MP4)} {
        error "MP3 and MP4 differ in size, but the tiler draws both limiters from one leaf"
    }
    if {$l(MP3) < 0.7 && ($s(MP3) > 1 || $s(MP4) > 1)} {
        error "a stacked limiter needs l of 0.7 um at least, so that the links between its stages pass its gate contacts, but MP3 and MP4 have l = $l(MP3) um"
    }
    return $record
}

# Start an empty top cell that finds the leaves by name
proc ::primitives::start_cell {cell} {
    variable leaves
    addpath $leaves
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}

# Return the columns and rows of tap units of a deep n-well that holds
# everything up to right_edge and, with 0.3 um to spare, up to top
proc ::primitives::dnwell_size {right_edge top} {
    variable pitch
    return [list [expr {int(ceil(($right_edge + $pitch) / $pitch - 1e-9))}] \
        [expr {int(ceil(($top + 0.30 + $pitch) / $pitch - 1e-9))}]]
}

# Cover a deep n-well of width by height with n-well, but for an isolated p-well pocket
proc ::primitives::pocket_wells {width height left bottom right top} {
    rect nwell -0.4 -0.4 [expr {$width + 0.4}] [expr {$height + 0.4}]
    clear nwell $left $bottom $right $top
    rect pwell $left $bottom $right $top
}

# Ring a deep n-well of columns by rows tap units with n-taps on its edge
proc ::primitives::dnwell_ring {columns rows} {
    variable pitch
    set width [expr {$columns * $pitch}]
    set height [expr {$rows * $pitch}]
    place dnwell_ring_corner 0 0 0
    place dnwell_ring_corner h $width 0
    place dnwell_ring_corner v 0 $height
    place dnwell_ring_corner 180 $width $height
    for {set i 1} {$i < $columns - 1} {incr i} {
        place dnwell_ring_side 0 [expr {$i * $pitch}] 0
        place dnwell_ring_side v [expr {$i * $pitch}] $height
    }
    for {set j 1} {$j < $rows - 1} {incr j} {
        place dnwell_ring_side 90v 0 [expr {$j * $pitch}]
        place dnwell_ring_side 270 $width [expr {$j * $pitch}]
    }
}

# Ring a pocket with columns by rows p-taps, from the unit at (x0, y0)
proc ::primitives::ptap_ring {x0 y0 columns rows} {
    variable pitch
    set x1 [expr {$x0 + $columns * $pitch}]
    set y1 [expr {$y0 + $rows * $pitch}]
    for {set i 0} {$i < $columns} {incr i} {
        place ptap_strip 0 [expr {$x0 + $i * $pitch}] $y0
        place ptap_strip 0 [expr {$x0 + $i * $pitch}] [expr {$y1 - $pitch}]
    }
    for {set j 1} {$j < $rows - 1} {incr j} {
        place ptap_strip 0 $x0 [expr {$y0 + $j * $pitch}]
        place ptap_strip 0 [expr {$x1 - $pitch}] [expr {$y0 + $j * $pitch}]
    }
}

# Strap the pocket's sources to a drop at x_ground, and each pull-down's drains
#
# MN1 and MN2 stand in one row and MI2 below them. Each drain strap starts
# at the row's first source column, where a via clears its mcons. Return
# the x of those columns, MN1's and MN2's.
proc ::primitives::pocket_straps {mn1 mi2 mn2 x_ground} {
    rect metal1 [expr {$x_ground - 0.16}] [band $mn1 S bottom] \
        [expr {[lindex [columns $mn2 S] end] + 0.115}] [band $mn1 S top]
    strap $mi2 S [expr {$x_ground - 0.16}]
    via $x_ground [band $mn1 S] x
    via $x_ground [band $mi2 S] x
    set x_left [via_column $mn1 D left]
    strap $mn1 D [expr {$x_left - 0.16}]
    set x_right [via_column $mn2 D left]
    strap $mn2 D [expr {$x_right - 0.16}]
    return [list $x_left $x_right]
}

# Join MN1's gates to MI2's on A at x_a, and MI2's drains to MN2's gates on abar at x_abar
#
# A's contact stands distance past MN1's right end, abar's 0.4 um past
# MN2's left end. Return where A and abar leave the pocket's lower row.
proc ::primitives::pocket_inputs {mn1 mi2 mn2 x_a distance x_abar} {
    set y_a_gate [lindex [gate_contact $mn1 right $distance] 1]
    set strip_mi2 [strip_centre $mi2]
    rect locali [expr {min($x_a - 0.145, [lindex [dict get $mi2 gates] 0] - 0.215)}] [lindex [dict get $mi2 strip] 0] \
        [expr {max($x_a + 0.145, [lindex [dict get $mi2 gates] end] + 0.215)}] [lindex [dict get $mi2 strip] 1]
    mcon $x_a $strip_mi2
    via $x_a $strip_mi2 x
    wire2 $x_a $y_a_gate $x_a $strip_mi2

    set y_abar_gate [lindex [gate_contact $mn2 left 0.40] 1]
    strap $mi2 D [expr {$x_abar - 0.16}] [expr {$x_abar + 0.16}]
    set y_abar_via [band $mi2 D]
    via $x_abar $y_abar_via x
    wire2 $x_abar $y_abar_gate $x_abar $y_abar_via
    return [list $strip_mi2 $y_abar_via]
}

# Place the VDDL inverter's PMOS and tie it to A and abar
#
# A drops at x_a from y_a_via to MI1's first gate. abar turns at y_jog as
# soon as it leaves the pocket, so that it runs down apart from A, which
# it would otherwise couple to over its whole drop, and reaches MI1's
# drains past the row's right end. Return the row's geometry.
proc ::primitives::input_pmos {leaf count w l first x y x_a y_a_via x_abar y_abar_via y_jog} {
    set mi1 [row $leaf $count $w $l $x $y $first]
    set strip [strip_centre $mi1]
    set gate [lindex [dict get $mi1 gates] 0]
    mcon $gate $strip
    rect metal1 [expr {$x_a - 0.16}] [expr {$strip - 0.13}] $gate [expr {$strip + 0.13}]
    via $x_a $strip x
    wire2 $x_a $y_a_via $x_a $strip

    set x_drain [expr {[dict get $mi1 x1] + 0.16}]
    strap $mi1 D "" [expr {$x_drain + 0.16}]
    set y_drain [band $mi1 D]
    via $x_drain $y_drain x
    wire2 $x_abar $y_abar_via $x_abar $y_jog $x_drain $y_jog $x_drain $y_drain
    return $mi1
}

# Tell whether a rectangle holds none of the listed layers in the top cell
#
# Magic's area selection sees only the edit cell's paint. The tilers paint
# every wire above metal1 in the top cell, so this finds them all.
proc ::primitives::vacant {types x0 y0 x1 y1} {
    box values [unit $x0] [unit $y0] [unit $x1] [unit $y1]
    select clear
    select area $types
    set found [lindex [what -list] 0]
    select clear
    return [expr {[llength $found] == 0}]
}

# Drop a stack of via1, via2 and via3 from metal1 to metal4
#
# The metal3 pad is 0.5 um square, so that it meets met3.6's least area
# on its own.
proc ::primitives::via_stack {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Raise a signal from its metal2 wire to a metal4 pin at the cell's edge
#
# Pads of 0.8 um on metal3 and metal4 take the signal up from its wire,
# and a wire of 0.4 um runs on metal4 from the pad to y_edge, the cell's
# drawn bottom or top. The pin is the last 1 um at the edge, 0.8 um wide.
# Global routing treats a macro's inside as blocked and picks a point of
# the pin to reach, so a pin that ran inside the cell could be reached
# from within. Magic writes the whole of a metal4 piece under a label as
# the pin, so the wire is narrower than the pin to end it there.
proc ::primitives::pin_pad {name x y y_edge index class} {
    set y0 [expr {min($y - 0.40, $y_edge)}]
    set y1 [expr {max($y + 0.40, $y_edge)}]
    if {![vacant metal3,via2,via3 [expr {$x - 0.70}] [expr {$y - 0.70}] [expr {$x + 0.70}] [expr {$y + 0.70}]]} {
        error "the pin of $name at ([format %.2f $x], [format %.2f $y]) would touch other metal3"
    }
    if {![vacant metal4,via3 [expr {$x - 0.70}] [expr {$y0 - 0.30}] [expr {$x + 0.70}] [expr {$y1 + 0.30}]]} {
        error "the pin of $name at ([format %.2f $x], [format %.2f $y]) would touch another pin on metal4"
    }
    via2 $x $y
    rect metal3 [expr {$x - 0.40}] [expr {$y - 0.40}] [expr {$x + 0.40}] [expr {$y + 0.40}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.40}] [expr {$y - 0.40}] [expr {$x + 0.40}] [expr {$y + 0.40}]
    rect metal4 [expr {$x - 0.20}] $y0 [expr {$x + 0.20}] $y1
    if {$y_edge < $y} {
        set y1 [expr {min($y0 + 1.00, $y1)}]
    } else {
        set y0 [expr {max($y1 - 1.00, $y0)}]
    }
    label_on $name metal4 [expr {$x - 0.40}] $y0 [expr {$x + 0.40}] $y1 $index $class signal
}

# Return the edge that an output's pin runs to, beside its input's pin
#
# Two pins of 0.8 um need 1.1 um between their centres for met4.2's
# 0.3 um, so an output closer than that to its input runs up to y_top.
proc ::primitives::output_edge {x_input x_output y_bottom y_top} {
    return [expr {abs($x_output - $x_input) >= 1.10 ? $y_bottom : $y_top}]
}

# Return the span of x that a strap must keep out of around a signal pin
#
# The strap keeps met4.2's 0.3 um from the pin's column with 0.1 um to
# spare.
proc ::primitives::keepout {x} {
    return [list [expr {$x - 0.80}] [expr {$x + 0.80}]]
}

# Return the first candidate x for a via stack at y and its strap
#
# The strap of the given left and right reach must miss every keep-out
# span, and the stack's metal2 and metal3 pads must clear other wiring by
# the spacing rules, met2.2 and met3.2.
proc ::primitives::stack_site {name candidates y keepouts {left ""} {right ""}} {
    variable strap_width
    if {$left eq ""} { set left [expr {$strap_width / 2.0}] }
    if {$right eq ""} { set right [expr {$strap_width / 2.0}] }
    foreach x $candidates {
        set clear 1
        foreach span $keepouts {
            lassign $span a b
            if {$x + $right > $a && $x - $left < $b} {
                set clear 0
                break
            }
        }
        if {!$clear} continue
        if {![vacant metal2,via1,via2 [expr {$x - 0.30}] [expr {$y - 0.325}] [expr {$x + 0.30}] [expr {$y + 0.325}]]} continue
        if {![vacant metal3,via2,via3 [expr {$x - 0.55}] [expr {$y - 0.55}] [expr {$x + 0.55}] [expr {$y + 0.55}]]} continue
        return $x
    }
    error "no place for the $name strap's via stack at y [format %.2f $y]"
}

# Return the first candidate x whose strap also misses the spans to avoid,
# or failing that the first that misses only the keep-outs
#
# A strap over a switching node's metal3 adds to that node's capacitance,
# so the tilers name those wires' spans here.
proc ::primitives::preferred_site {name candidates y keepouts avoid {left ""} {right ""}} {
    if {![catch {stack_site $name $candidates $y [concat $keepouts $avoid] $left $right} x]} {
        return $x
    }
    return [stack_site $name $candidates $y $keepouts $left $right]
}

# Draw a supply strap on metal4 from y0 to y1 over its via stack, and label it
#
# Return the span that the next strap keeps out of.
proc ::primitives::supply_strap {name x y y0 y1 index use {left ""} {right ""}} {
    variable strap_width
    if {$left eq ""} { set left [expr {$strap_width / 2.0}] }
    if {$right eq ""} { set right [expr {$strap_width / 2.0}] }
    via_stack $x $y
    label_on $name metal4 [expr {$x - $left}] $y0 [expr {$x + $right}] $y1 $index inout $use
    return [list [expr {$x - $left - 0.30}] [expr {$x + $right + 0.30}]]
}

# Return x from a to b on a 0.05 um grid, in order
proc ::primitives::span_steps {a b} {
    set count [expr {int(floor(abs($b - $a) / 0.05 + 1e-9))}]
    set step [expr {$b >= $a ? 0.05 : -0.05}]
    set xs {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend xs [expr {round(($a + $i * $step) * 200.0) / 200.0}]
    }
    return $xs
}

# Save the top cell with its leaves named without a path, and return its path
proc ::primitives::save_cell {out cell} {
    select top cell
    file mkdir $out
    set path [file join $out $cell]
    save $path
    Unpath $path.mag
    return $path
}

# Run a floorplan's build on the record and folder that the environment
# names, and leave Magic with status 1 and a line tagged with the floorplan
# on any error
proc ::primitives::main {tag build record_default out_default} {
    snap internal
    set record_path [expr {[info exists ::env(DRAINSHIFT_RECORD)] ? $::env(DRAINSHIFT_RECORD) : $record_default}]
    set out [expr {[info exists ::env(DRAINSHIFT_OUT)] ? $::env(DRAINSHIFT_OUT) : $out_default}]
    if {[catch {$build $record_path $out} message]} {
        puts stderr "$tag: $message"
        exit 1
    }
    quit -noprompt
}


# Drop the folder from every use line, so the search path finds the leaves
proc ::primitives::Unpath {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        if {[regexp {^use (\S+) +(\S+)} $line -> leaf instance]} {
            set line "use $leaf $instance"
        }
        lappend kept $line
    }
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}
