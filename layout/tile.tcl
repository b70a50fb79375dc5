# Tiler of the one-bit level shifter
#
# Run from the repository's root in Magic's batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tile.tcl
# DRAINSHIFT_RECORD names the sizing record (default targets/shifter.tcl) and
# DRAINSHIFT_OUT the output folder (default build/shifter). The top cell
# refers to the leaves by name only, so whoever reads it must put
# layout/leaf on Magic's search path.
#
# Coordinates are in um. The deep n-well's lower left corner is the origin.

namespace eval ::tile {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable leaves [file join $root layout leaf]

    # Record kinds and the leaf that draws each
    variable leaf_of {
        nfet_01v8_lvt nfet_lvt_finger
        nfet_01v8 nfet_finger
        pfet_01v8 pfet_finger
        pfet_01v8_lvt pfet_lvt_finger
        res_xhigh_po_0p35 rbb_segment
    }

    # Gate layers as Magic writes them
    variable gate_layers {nmos nmoslvt pmos pmoslvt}

    # Tap and ring pitch
    variable pitch 0.48
}

# Convert um to internal units (5 nm)
proc ::tile::unit {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one rectangle
proc ::tile::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { lassign [list $x0 $x1] x1 x0 }
    if {$y1 < $y0} { lassign [list $y0 $y1] y1 y0 }
    box values [unit $x0] [unit $y0] [unit $x1] [unit $y1]
    paint $layer
}

# Erase one layer from a rectangle
proc ::tile::clear {layer x0 y0 x1 y1} {
    box values [unit $x0] [unit $y0] [unit $x1] [unit $y1]
    erase $layer
}

# Place a leaf so that its origin lands on (x, y)
proc ::tile::place {leaf orientation x y} {
    return [getcell $leaf $orientation child 0 0 parent [unit $x] [unit $y]]
}

# Drop an mcon with its metal1 pad, wider along x
proc ::tile::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Drop a via1 with metal1 and metal2 pads, long along x or y
proc ::tile::via {x y {along x}} {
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

# Draw a metal2 wire of 0.26 um through a list of points
proc ::tile::wire2 {args} {
    set half 0.13
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        rect metal2 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Label a port or a net on metal painted in the top cell
proc ::tile::label_on {name layer x0 y0 x1 y1 {index ""} {class ""} {use ""}} {
    rect $layer $x0 $y0 $x1 $y1
    box values [unit $x0] [unit $y0] [unit $x1] [unit $y1]
    label $name c $layer
    if {$index ne ""} {
        port make $index
        port class $class
        port use $use
    }
}

# Read the drawn size of a leaf from its .mag file
#
# A transistor's w and l are the height and width of its gate. For the
# resistor, Magic reports l as the uhrpoly body plus 0.16 um.
proc ::tile::leaf_size {leaf} {
    variable leaves
    variable gate_layers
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
            if {$section in $gate_layers || $section eq "xpolyres"} {
                if {![llength $box]} {
                    set box [list $x0 $y0 $x1 $y1]
                } else {
                    lassign $box a b c d
                    set box [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] \
                        [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
                }
                set kind $section
            }
        }
    }
    if {![llength $box]} {
        error "leaf $leaf has no gate or resistor body"
    }
    lassign $box x0 y0 x1 y1
    set width [expr {round(($x1 - $x0) * $scale * 1000) / 1000.0}]
    set height [expr {round(($y1 - $y0) * $scale * 1000) / 1000.0}]
    if {$kind eq "xpolyres"} {
        return [dict create w $width l [expr {$height + 0.16}]]
    }
    return [dict create w $height l $width]
}

# Check that a record's size matches a leaf's drawn size
proc ::tile::check_size {what leaf w l} {
    set drawn [leaf_size $leaf]
    if {$w ne "" && abs($w - [dict get $drawn w]) > 1e-6} {
        error "$what has w = $w um but leaf $leaf is drawn with w = [dict get $drawn w] um"
    }
    if {abs($l - [dict get $drawn l]) > 1e-6} {
        error "$what has l = $l um but leaf $leaf is drawn with l = [dict get $drawn l] um"
    }
    return $drawn
}

# Place a row of fingers and return its geometry
#
# Neighbouring fingers are mirrored so that they share a contact column.
# With first = source the columns run S D S D ..., with first = drain
# D S D S .... The gate contact stands 0.19 um off an n-channel finger and
# 0.235 um off a p-channel one, as the leaves draw it.
proc ::tile::row {leaf count w l x y {first source}} {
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
proc ::tile::columns {geometry kind} {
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
proc ::tile::band {geometry kind {which centre}} {
    lassign [dict get $geometry bands $kind] bottom top
    switch -- $which {
        bottom { return $bottom }
        top { return $top }
        default { return [expr {($bottom + $top) / 2.0}] }
    }
}

# Return the centre of a row's gate strip
proc ::tile::strip_centre {geometry} {
    lassign [dict get $geometry strip] bottom top
    return [expr {($bottom + $top) / 2.0}]
}

# Strap the columns of one kind with metal1, from x0 to x1 at least
proc ::tile::strap {geometry kind {x0 ""} {x1 ""}} {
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
proc ::tile::via_column {geometry kind side} {
    set other [expr {$kind eq "S" ? "D" : "S"}]
    set xs [columns $geometry $other]
    return [lindex $xs [expr {$side eq "left" ? 0 : "end"}]]
}

# Build the cell
proc ::tile::build {record_path out} {
    variable leaf_of
    variable pitch
    variable root
    variable leaves
    set P $pitch

    # Read the record
    if {![file exists $record_path]} {
        error "record $record_path does not exist"
    }
    foreach part {record netlist} {
        set reader [file join $root lib drainshift $part.tcl]
        if {![file readable $reader]} {
            error "package file $reader is missing"
        }
        source $reader
    }
    set record [::drainshift::record::read $record_path]
    ::drainshift::netlist::match $record
    set cell [dict get $record cell]

    # Check every device against its leaf
    set devices [dict get $record devices]
    dict for {name device} $devices {
        set kind [dict get $device kind]
        if {![dict exists $leaf_of $kind]} {
            error "device $name has kind $kind, which has no leaf"
        }
        set leaf [dict get $leaf_of $kind]
        if {$name in {MP3 MP4}} {
            set leaf limiter
        }
        check_size "device $name" $leaf [dict get $device w] [dict get $device l]
        set n($name) [dict get $device fingers]
        set leaf_name($name) $leaf
        set w($name) [dict get $device w]
        set l($name) [dict get $device l]
    }
    set resistor [dict get $record resistors RBB]
    set segment [check_size "resistor RBB" rbb_segment "" [dict get $resistor l]]
    set segments [dict get $resistor segments]

    # Start the top cell
    addpath $leaves
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0

    # Width of a row of fingers
    foreach name [array names n] {
        set span($name) [expr {$n($name) * ($l($name) + 0.28) + 0.28}]
    }

    # Place the devices in the pocket band
    set y_row 1.94
    set x_mo1 0.80
    set x_mp1 [expr {$x_mo1 + $span(MO1) + 0.40}]
    set end_mp1 [expr {$x_mp1 + $span(MP1)}]
    set pocket_left [expr {$end_mp1 + 0.40}]
    set ring_x0 [expr {$pocket_left + 0.13}]
    set ring_y0 1.16
    set ring_rows 6
    set x_mn1 [expr {$ring_x0 + $P + 0.30}]
    set end_mn1 [expr {$x_mn1 + $span(MN1)}]
    set x_mi2 [expr {$end_mn1 + 0.60}]
    set end_mi2 [expr {$x_mi2 + $span(MI2)}]
    set x_mn2 [expr {$end_mi2 + 0.40}]
    set end_mn2 [expr {$x_mn2 + $span(MN2)}]
    set margin [expr {$n(MN2) > 1 ? 0.30 : 0.50}]
    set ring_columns [expr {int(ceil(($end_mn2 + $margin + $P - $ring_x0) / $P - 1e-9))}]
    set ring_x1 [expr {$ring_x0 + $ring_columns * $P}]
    set ring_y1 [expr {$ring_y0 + $ring_rows * $P}]
    set pocket_right [expr {$ring_x1 + 0.13}]
    set pocket_bottom [expr {$ring_y0 - 0.13}]
    set pocket_top [expr {$ring_y1 + 0.13}]
    set x_mp2 [expr {$pocket_right + 0.43}]
    set end_mp2 [expr {$x_mp2 + $span(MP2)}]

    set mo1 [row $leaf_name(MO1) $n(MO1) $w(MO1) $l(MO1) $x_mo1 $y_row drain]
    set mp1 [row $leaf_name(MP1) $n(MP1) $w(MP1) $l(MP1) $x_mp1 $y_row source]
    set mn1 [row $leaf_name(MN1) $n(MN1) $w(MN1) $l(MN1) $x_mn1 $y_row source]
    set mi2 [row $leaf_name(MI2) $n(MI2) $w(MI2) $l(MI2) $x_mi2 $y_row source]
    set mn2 [row $leaf_name(MN2) $n(MN2) $w(MN2) $l(MN2) $x_mn2 $y_row source]
    set mp2 [row $leaf_name(MP2) $n(MP2) $w(MP2) $l(MP2) $x_mp2 $y_row drain]

    # Stack the limiters above the pocket
    #
    # MP3 rows are mirrored (drain at the left, towards MP1) with their pads
    # up. MP4 rows are upside down (drain at the right, towards MP2) with
    # their pads down, so the top MP3 row and the bottom MP4 row share a pad.
    set x_limiter 0.80
    set limiter_span [expr {$l(MP3) + 0.56}]
    set end_limiter [expr {$x_limiter + $limiter_span}]
    set limiter_gate [expr {$x_limiter + 0.28 + $l(MP3) / 2.0}]

    # Raise the limiters when the pocket reaches their right end
    #
    # The right net's metal1 run at y_cross then passes under their source
    # pads, which must clear it.
    set y_cross 4.34
    set y_limiter 4.40
    if {$end_mn2 + 0.32 > $end_limiter - 0.255 - 0.14} {
        set y_limiter [expr {$y_cross + 0.16 + 0.14}]
    }
    set y_mp3 {}
    for {set r 0} {$r < $n(MP3)} {incr r} {
        set y [expr {$y_limiter + 1.30 * $r}]
        lappend y_mp3 $y
        place limiter h $end_limiter $y
    }
    set y_shared [expr {[lindex $y_mp3 end] + $w(MP3) + 0.32}]
    set y_mp4 {}
    for {set r 0} {$r < $n(MP4)} {incr r} {
        set y [expr {[lindex $y_mp3 end] + 1.06 + 1.30 * $r}]
        lappend y_mp4 $y
        place limiter v $x_limiter [expr {$y + $w(MP4)}]
    }
    set limiter_top [expr {[lindex $y_mp4 end] + $w(MP4)}]

    # Size the deep n-well
    set x_source [expr {max($end_limiter + 0.115, $end_mp2 + 0.29)}]
    set columns_dnw [expr {int(ceil(($x_source + 0.14 + 0.14 + $P) / $P - 1e-9))}]
    set rows_dnw [expr {int(ceil(($limiter_top + 0.35 + $P) / $P - 1e-9))}]
    set width_dnw [expr {$columns_dnw * $P}]
    set height_dnw [expr {$rows_dnw * $P}]

    # Draw the deep n-well, its n-well and the isolated p-well
    rect dnwell 0 0 $width_dnw $height_dnw
    rect nwell -0.4 -0.4 [expr {$width_dnw + 0.4}] [expr {$height_dnw + 0.4}]
    clear nwell $pocket_left $pocket_bottom $pocket_right $pocket_top
    rect pwell $pocket_left $pocket_bottom $pocket_right $pocket_top

    # Ring the deep n-well edge with n-taps on VDDH
    place dnwell_ring_corner 0 0 0
    place dnwell_ring_corner h $width_dnw 0
    place dnwell_ring_corner v 0 $height_dnw
    place dnwell_ring_corner 180 $width_dnw $height_dnw
    for {set i 1} {$i < $columns_dnw - 1} {incr i} {
        place dnwell_ring_side 0 [expr {$i * $P}] 0
        place dnwell_ring_side v [expr {$i * $P}] $height_dnw
    }
    for {set j 1} {$j < $rows_dnw - 1} {incr j} {
        place dnwell_ring_side 90v 0 [expr {$j * $P}]
        place dnwell_ring_side 270 $width_dnw [expr {$j * $P}]
    }

    # Ring the pocket with p-taps on pwell
    for {set i 0} {$i < $ring_columns} {incr i} {
        place ptap_strip 0 [expr {$ring_x0 + $i * $P}] $ring_y0
        place ptap_strip 0 [expr {$ring_x0 + $i * $P}] [expr {$ring_y1 - $P}]
    }
    for {set j 1} {$j < $ring_rows - 1} {incr j} {
        place ptap_strip 0 $ring_x0 [expr {$ring_y0 + $j * $P}]
        place ptap_strip 0 [expr {$ring_x1 - $P}] [expr {$ring_y0 + $j * $P}]
    }

    # Strap the pull-down row
    set strip_row [strip_centre $mn1]
    set columns_mn2 [columns $mn2 D]
    set x_ground [lindex $columns_mn2 [expr {[llength $columns_mn2] / 2}]]
    rect metal1 [expr {[lindex [columns $mn1 S] 0] - 0.115}] [band $mn1 S bottom] \
        [expr {max([lindex [columns $mn2 S] end] + 0.115, $x_ground + 0.16)}] [band $mn1 S top]
    set x_left [via_column $mn1 D left]
    strap $mn1 D [expr {$x_left - 0.16}]
    # A single MN2 finger has no source right of its drain, so its via
    # goes past the row's end, where the ring stands off further.
    if {$n(MN2) > 1} {
        set x_right [via_column $mn2 D right]
    } else {
        set x_right [expr {$end_mn2 + 0.16}]
    }
    strap $mn2 D "" [expr {$x_right + 0.16}]

    # Join the gates on A and reach them from below
    rect locali [expr {[lindex [dict get $mn1 gates] end] + 0.215}] [lindex [dict get $mn1 strip] 0] \
        [expr {[lindex [dict get $mi2 gates] 0] - 0.215}] [lindex [dict get $mn1 strip] 1]
    set x_a [expr {($end_mn1 + $x_mi2) / 2.0}]
    rect mcon [expr {$x_a - 0.085}] [expr {$strip_row - 0.085}] [expr {$x_a + 0.085}] [expr {$strip_row + 0.085}]
    rect metal1 [expr {$x_a - 0.16}] [expr {$y_row + $w(MN1) - 0.22}] [expr {$x_a + 0.16}] [expr {$strip_row + 0.115}]
    set y_a_via [expr {$y_row + $w(MN1) - 0.09}]
    via $x_a $y_a_via y

    # Tie abar from MI2's drains to MN2's gates
    set x_abar_mcon [expr {[lindex [dict get $mi2 gates] end] + 0.215 + 0.17 + 0.085}]
    rect locali [expr {$x_abar_mcon - 0.085}] [lindex [dict get $mn2 strip] 0] \
        [expr {[lindex [dict get $mn2 gates] 0] - 0.215}] [lindex [dict get $mn2 strip] 1]
    rect mcon [expr {$x_abar_mcon - 0.085}] [expr {$strip_row - 0.085}] \
        [expr {$x_abar_mcon + 0.085}] [expr {$strip_row + 0.085}]
    set x_abar [expr {$end_mi2 + 0.10}]
    strap $mi2 D "" [expr {$x_abar + 0.16}]
    rect metal1 [expr {[lindex [columns $mi2 D] end] - 0.115}] [band $mi2 D bottom] \
        [expr {max($x_abar + 0.16, $x_abar_mcon + 0.145)}] [expr {$strip_row + 0.115}]
    set y_abar_via [expr {[band $mi2 D bottom] + 0.17}]
    via $x_abar $y_abar_via x

    # Tie the left drains to MP1 and out to the output inverter
    set y_bridge [band $mn1 D]
    via $x_left $y_bridge x
    set x_mp1_drain [expr {$end_mp1 + 0.16}]
    strap $mp1 D "" [expr {$x_mp1_drain + 0.16}]
    via $x_mp1_drain $y_bridge x

    # Tie the right drains to MP2
    via $x_right $y_bridge x
    set x_mp2_drain [via_column $mp2 D right]
    strap $mp2 D "" [expr {$x_mp2_drain + 0.16}]
    via $x_mp2_drain $y_bridge x
    wire2 $x_right $y_bridge $x_mp2_drain $y_bridge

    # Reach the gates of MP1, MP2, MO1 and MO2
    set strip_pmos [strip_centre $mp1]
    set gate_mp1 [expr {$end_mp1 + 0.135}]
    rect locali [lindex [dict get $mp1 gates] end] [lindex [dict get $mp1 strip] 0] \
        [expr {$gate_mp1 + 0.145}] [lindex [dict get $mp1 strip] 1]
    mcon $gate_mp1 $strip_pmos

    set gate_mp2 [lindex [dict get $mp2 gates] 0]
    mcon $gate_mp2 $strip_pmos
    set x_mp2_gate [expr {$gate_mp2 + 0.345}]
    rect metal1 $gate_mp2 [expr {$strip_pmos - 0.13}] [expr {$x_mp2_gate + 0.16}] [expr {$strip_pmos + 0.13}]
    via $x_mp2_gate $strip_pmos x

    set gate_mo1 [lindex [dict get $mo1 gates] 0]
    mcon $gate_mo1 $strip_pmos
    set x_mo1_gate [expr {$gate_mo1 + 0.345}]
    rect metal1 $gate_mo1 [expr {$strip_pmos - 0.13}] [expr {$x_mo1_gate + 0.16}] [expr {$strip_pmos + 0.13}]
    via $x_mo1_gate $strip_pmos x

    # Place the output NMOS in the substrate left of the deep n-well
    set end_mo2 -0.80
    set x_mo2 [expr {$end_mo2 - $span(MO2)}]
    set mo2 [row $leaf_name(MO2) $n(MO2) $w(MO2) $l(MO2) $x_mo2 0.90 source]
    set strip_mo2 [strip_centre $mo2]
    set gate_mo2 [lindex [dict get $mo2 gates] 0]
    mcon $gate_mo2 $strip_mo2
    set x_mo2_gate [expr {$gate_mo2 + 0.345}]
    rect metal1 $gate_mo2 [expr {$strip_mo2 - 0.13}] [expr {$x_mo2_gate + 0.16}] [expr {$strip_mo2 + 0.13}]
    via $x_mo2_gate $strip_mo2 x

    # Run the left net across on metal2
    #
    # One vertical rises from MN1's drains. At y_left it turns left over
    # MP1 and MO1 to MO2; at y_over it runs right above the pocket to MP2.
    set y_left 3.68
    set y_over 4.82
    wire2 $x_left $y_bridge $x_left $y_over $x_mp2_gate $y_over $x_mp2_gate $strip_pmos
    wire2 $x_left $y_left $x_mo2_gate $y_left $x_mo2_gate $strip_mo2
    wire2 $x_mp1_drain $y_left $x_mp1_drain $y_bridge
    wire2 $x_mo1_gate $y_left $x_mo1_gate $strip_pmos

    # Run the right net across on metal1 above the pocket
    wire2 $x_right $y_bridge $x_right $y_cross
    via $x_right $y_cross x
    rect metal1 [expr {$gate_mp1 - 0.145}] [expr {$y_cross - 0.16}] [expr {$x_right + 0.16}] [expr {$y_cross + 0.16}]
    rect metal1 [expr {$gate_mp1 - 0.145}] [expr {$strip_pmos - 0.115}] [expr {$gate_mp1 + 0.145}] [expr {$y_cross + 0.16}]

    # Tie the output drains on Y
    set x_mo1_drain [via_column $mo1 D left]
    strap $mo1 D "" [expr {$x_mo1_drain + 0.16}]
    via $x_mo1_drain $y_bridge x
    set y_output [band $mo2 D]
    set x_mo2_drain [via_column $mo2 D left]
    strap $mo2 D [expr {$x_mo2_drain - 0.16}]
    via $x_mo2_drain $y_output x
    wire2 $x_mo1_drain $y_bridge $x_mo1_drain $y_output $x_mo2_drain $y_output

    # Tie MO1's sources to the ring
    strap $mo1 S 0.40

    # Tie MP1's source to the MP3 drains
    #
    # The drains' column rises at the left end of the limiters and jogs
    # right over MO1 at y_jog, clear of MO1's gate contact below it.
    set y_jog_bottom [expr {$strip_pmos + 0.115 + 0.22}]
    set y_jog_top [expr {$y_jog_bottom + 0.25}]
    set x_drain3 [expr {$x_limiter + 0.14}]
    set x_source1 [lindex [columns $mp1 S] 0]
    rect metal1 [expr {$x_drain3 - 0.115}] $y_jog_bottom [expr {$x_drain3 + 0.115}] \
        [expr {[lindex $y_mp3 end] + $w(MP3)}]
    rect metal1 [expr {$x_drain3 - 0.115}] $y_jog_bottom [expr {$x_source1 + 0.115}] $y_jog_top
    rect metal1 [expr {$x_source1 - 0.115}] [band $mp1 S bottom] [expr {$x_source1 + 0.115}] $y_jog_top
    strap $mp1 S

    # Tie the MP4 drains to MP2's source on the right
    strap $mp2 S "" [expr {$x_source + 0.14}]
    rect metal1 $x_source [band $mp2 S bottom] [expr {$x_source + 0.14}] [expr {[lindex $y_mp4 end] + 0.38}]
    foreach y $y_mp4 {
        rect metal1 [expr {$end_limiter - 0.255}] $y [expr {$x_source + 0.14}] [expr {$y + 0.38}]
    }

    # Tie the limiter sources to the ring
    set ring_inner_right [expr {$width_dnw - $P}]
    foreach y $y_mp3 {
        rect locali [expr {$end_limiter - 0.225}] [expr {$y + 0.06}] $ring_inner_right [expr {$y + 0.36}]
    }
    foreach y $y_mp4 {
        rect metal1 $P [expr {$y + $w(MP4) - 0.38}] [expr {$x_limiter + 0.255}] [expr {$y + $w(MP4)}]
    }

    # Tie the limiter gates to VSS at the left end of the shared pad
    set y_gates {}
    foreach y $y_mp3 { lappend y_gates [expr {$y + $w(MP3) + 0.32}] }
    foreach y $y_mp4 { lappend y_gates [expr {$y - 0.32}] }
    set y_gates [lsort -real -unique $y_gates]
    if {[llength $y_gates] > 1} {
        rect locali [expr {$limiter_gate - 0.085}] [expr {[lindex $y_gates 0] - 0.085}] \
            [expr {$limiter_gate + 0.085}] [expr {[lindex $y_gates end] + 0.085}]
    }
    foreach y $y_gates {
        rect locali [expr {$limiter_gate - 0.215}] [expr {$y - 0.085}] \
            [expr {$limiter_gate + 0.215}] [expr {$y + 0.085}]
    }
    rect locali 0.70 [expr {$y_shared - 0.085}] $limiter_gate [expr {$y_shared + 0.085}]
    set x_gate_mcon 0.87
    set x_gate_via 1.22
    rect mcon [expr {$x_gate_mcon - 0.085}] [expr {$y_shared - 0.085}] \
        [expr {$x_gate_mcon + 0.085}] [expr {$y_shared + 0.085}]
    rect metal1 [expr {$x_gate_mcon - 0.145}] [expr {$y_shared - 0.13}] \
        [expr {$x_gate_via + 0.16}] [expr {$y_shared + 0.13}]
    via $x_gate_via $y_shared x

    # Lay the VSS rail of p-taps below the deep n-well
    set x_vss [expr {$x_mo2 - 0.37}]
    set rail_bottom [expr {-0.40 - 0.18 - $P}]
    set x_rail0 [expr {$x_vss - $P}]
    set rail_units [expr {int(ceil(($width_dnw + 0.40 - $x_rail0) / $P))}]
    for {set i 0} {$i < $rail_units} {incr i} {
        place ptap_strip 0 [expr {$x_rail0 + $i * $P}] $rail_bottom
    }
    set y_rail [expr {$rail_bottom + $P / 2.0}]

    # Tie the limiter gates, MO2 and the pull-downs to the rail
    wire2 $x_gate_via $y_shared $x_vss $y_shared $x_vss $y_rail
    via $x_vss $y_rail y
    set x_source_mo2 [lindex [columns $mo2 S] 0]
    rect metal1 [expr {$x_source_mo2 - 0.115}] [expr {$rail_bottom + $P}] \
        [expr {$x_source_mo2 + 0.115}] [band $mo2 S top]
    strap $mo2 S
    set x_ground_rail [expr {$x_rail0 + $P * round(($x_ground - $x_rail0) / $P)}]
    via $x_ground [band $mn1 S] x
    wire2 $x_ground [band $mn1 S] $x_ground $y_rail $x_ground_rail $y_rail
    via $x_ground_rail $y_rail y

    # Place the body-bias resistor as a serpentine of segments
    set x_resistor $x_rail0
    set length [expr {[dict get $segment l] - 0.16 + 2 * 2.16}]
    set y_top [expr {$rail_bottom - 0.55}]
    for {set k 0} {$k < $segments} {incr k} {
        set top [expr {$y_top - 0.56 * $k}]
        place rbb_segment 90v $x_resistor [expr {$top - 0.35}]
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set top [expr {$y_top - 0.56 * $k}]
        if {$k % 2 == 0} {
            set x0 [expr {$x_resistor + $length - 2.16}]
        } else {
            set x0 $x_resistor
        }
        rect locali $x0 [expr {$top - 0.56}] [expr {$x0 + 2.16}] [expr {$top - 0.35}]
    }
    set bottom_resistor [expr {$y_top - 0.56 * ($segments - 1) - 0.35}]

    # Tie the first segment to the p-tap ring on pwell
    set y_head [expr {$y_top - 0.175}]
    set x_head_mcon [expr {$x_resistor + 0.30}]
    set x_head_via [expr {$x_resistor + 0.75}]
    rect mcon [expr {$x_head_mcon - 0.085}] [expr {$y_head - 0.085}] \
        [expr {$x_head_mcon + 0.085}] [expr {$y_head + 0.085}]
    rect metal1 [expr {$x_head_mcon - 0.145}] [expr {$y_head - 0.13}] \
        [expr {$x_head_via + 0.16}] [expr {$y_head + 0.13}]
    via $x_head_via $y_head x
    set x_pwell [expr {$ring_x0 + $P}]
    set y_pwell [expr {$ring_y0 + $P / 2.0}]
    via $x_pwell $y_pwell y
    wire2 $x_pwell $y_pwell $x_pwell $y_head $x_head_via $y_head

    # Bring the last segment out as VBB
    set last_top [expr {$y_top - 0.56 * ($segments - 1)}]
    set y_vbb [expr {$last_top - 0.175}]
    if {$segments % 2 == 0} {
        set x_vbb [expr {$x_resistor + 0.30}]
    } else {
        set x_vbb [expr {$x_resistor + $length - 0.30}]
    }
    rect mcon [expr {$x_vbb - 0.085}] [expr {$y_vbb - 0.085}] [expr {$x_vbb + 0.085}] [expr {$y_vbb + 0.085}]

    # Place the VDDL inverter's PMOS in its own n-well below the resistor
    #
    # Its n-well keeps 4.5 um from the deep n-well (nwell.7) even under a
    # short resistor.
    set top_mi1 [expr {min($bottom_resistor - 0.80 - 0.485, -4.5 - 0.56)}]
    set y_mi1 [expr {$top_mi1 - $w(MI1)}]
    set gate_offset [expr {0.28 + $l(MI1) / 2.0}]
    set x_mi1 [expr {$x_a + 0.345 - $gate_offset}]
    set mi1 [row $leaf_name(MI1) $n(MI1) $w(MI1) $l(MI1) $x_mi1 $y_mi1 source]
    set end_mi1 [dict get $mi1 x1]
    set strip_mi1 [strip_centre $mi1]
    set gate_mi1 [lindex [dict get $mi1 gates] 0]
    mcon $gate_mi1 $strip_mi1
    rect metal1 [expr {$x_a - 0.16}] [expr {$strip_mi1 - 0.13}] $gate_mi1 [expr {$strip_mi1 + 0.13}]
    via $x_a $strip_mi1 x
    wire2 $x_a $y_a_via $x_a $strip_mi1

    # Tie MI1's drain to abar
    set x_mi1_drain [expr {$end_mi1 + 0.16}]
    strap $mi1 D "" [expr {$x_mi1_drain + 0.16}]
    set y_mi1_drain [band $mi1 D]
    via $x_mi1_drain $y_mi1_drain x
    set y_abar_jog [expr {$strip_mi1 + 0.60}]
    wire2 $x_abar $y_abar_via $x_abar $y_abar_jog $x_mi1_drain $y_abar_jog $x_mi1_drain $y_mi1_drain

    # Tie MI1's source and well to VDDL taps
    set tap_count 2
    set x_tap [expr {$x_mi1 - 0.30 - $tap_count * $P}]
    for {set i 0} {$i < $tap_count} {incr i} {
        place ntap_strip 0 [expr {$x_tap + $i * $P}] $y_mi1
    }
    strap $mi1 S $x_tap
    rect nwell [expr {$x_tap - 0.18}] [expr {$y_mi1 - 0.56}] [expr {$end_mi1 + 0.56}] [expr {$top_mi1 + 0.56}]

    # Label the ports in order and the p-well
    label_on A metal2 [expr {$x_a - 0.13}] [expr {$bottom_resistor - 0.40}] \
        [expr {$x_a + 0.13}] [expr {$bottom_resistor - 0.14}] 1 input signal
    label_on Y metal2 [expr {$x_mo2_drain - 0.13}] [expr {$y_output - 0.13}] \
        [expr {$x_mo2_drain + 0.13}] [expr {$y_output + 0.13}] 2 output signal
    label_on VDDL metal1 $x_tap $y_mi1 [expr {$x_tap + $P}] [expr {$y_mi1 + $P}] 3 inout power
    label_on VDDH metal1 0 0 $P $P 4 inout power
    label_on VBB metal1 [expr {$x_vbb - 0.30}] [expr {$y_vbb - 0.13}] \
        [expr {$x_vbb + 0.30}] [expr {$y_vbb + 0.13}] 5 inout signal
    label_on VSS metal1 $x_rail0 $rail_bottom [expr {$x_rail0 + $P}] [expr {$rail_bottom + $P}] 6 inout ground
    label_on pwell metal2 [expr {$x_pwell - 0.13}] [expr {$y_head + 0.40}] \
        [expr {$x_pwell + 0.13}] [expr {$y_head + 0.66}]

    # Save, with the leaves named without a path
    select top cell
    file mkdir $out
    set path [file join $out $cell]
    save $path
    Unpath $path.mag

    lassign [select bbox] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    puts [format "tile: wrote %s.mag, %.2f x %.2f um, %.1f um2" $path $width $height [expr {$width * $height}]]
}

# Drop the folder from every use line, so the search path finds the leaves
proc ::tile::Unpath {path} {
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

# Run, and exit non-zero on any error
snap internal
set record_path [expr {[info exists env(DRAINSHIFT_RECORD)] ? $env(DRAINSHIFT_RECORD) : "targets/shifter.tcl"}]
set out [expr {[info exists env(DRAINSHIFT_OUT)] ? $env(DRAINSHIFT_OUT) : "build/shifter"}]
if {[catch {::tile::build $record_path $out} message]} {
    puts stderr "tile: $message"
    exit 1
}
quit -noprompt
