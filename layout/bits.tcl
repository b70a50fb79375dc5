# Floorplan of a tile of several bits in one deep n-well
#
# Run from the repository's root in Magic's batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bits.tcl
# DRAINSHIFT_RECORD names the tile's sized record and DRAINSHIFT_OUT the
# output folder (default build/CELL). As for the one-bit cell, the top cell
# refers to the leaves by name only. The drawing primitives are in
# layout/primitives.tcl.
#
# Coordinates are in um. The deep n-well's lower left corner is the origin.

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

namespace eval ::bits {
    namespace import ::primitives::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The load structure that the floorplan draws
    variable structure limited

    # Devices that the floorplan draws as a single finger
    variable single {MP1 MP2}

    # The first contact column that the floorplan's routing expects
    #
    # MP2 is drawn with its drain on the left, so that its source lies
    # under the MP4 bus. A single finger has the same areas either way.
    variable expected_first {
        MI1 source MI2 source MN1 source MN2 source MP1 source MO1 drain MO2 source
    }

    # Most bits that the floorplan is drawn and checked for
    variable most_bits 8

    # Shortest RBB drawn, in um, as the tile's sizing tries it
    variable shortest 0.5
}

# Plan one slice's columns from its MP3 bus at x_bus
#
# The pull-downs' drains lie under the loads that they pull: MN1 under MP1
# on the left, MN2 under MP2 on the right. The left net rises at x_left,
# MN1's first source column, which is also where MP1's drain strap ends.
# The slice reaches from left_edge to right_edge, each with half the
# spacing that its outermost shapes need, so slices a pitch apart clear.
proc ::bits::plan {x_bus n w l span} {
    set P $::primitives::pitch
    upvar 1 $n count
    upvar 1 $span width
    upvar 1 $l length

    set x_left [expr {$x_bus + 0.73}]
    set x_mn1 [expr {$x_left - 0.14}]
    set end_mn1 [expr {$x_mn1 + $width(MN1)}]

    # Place MO2 with its gate contact under x_left, and find its last drain column
    set x_mo2 [expr {$x_left + 0.40}]
    set last [expr {$count(MO2) % 2 ? $count(MO2) : $count(MO2) - 1}]
    set x_mo2_drain [expr {$x_mo2 + 0.14 + $last * ($length(MO2) + 0.28)}]

    # Drop A right of MN1's gates and clear of Y's via on MO2's drain
    set x_a [expr {max($end_mn1 + 0.40, $x_mo2_drain + 0.42, $x_left + 1.05)}]
    set x_abar [expr {$x_a + 0.60}]
    set x_mn2 [expr {$x_abar + 0.40}]
    set end_mn2 [expr {$x_mn2 + $width(MN2)}]

    # Centre MI2 under A and abar, with abar on one of its source columns
    set step [expr {$length(MI2) + 0.28}]
    set centred [expr {($x_a + $x_abar - $width(MI2)) / 2.0}]
    set pair [expr {int(round(($x_abar - $centred - 0.14) / (2 * $step)))}]
    set pair [expr {max(0, min($pair, $count(MI2) / 2))}]
    set x_mi2 [expr {$x_abar - 0.14 - 2 * $pair * $step}]
    set end_mi2 [expr {$x_mi2 + $width(MI2)}]
    set x_ground [expr {min($x_mn1, $x_mi2) - 0.59}]

    # Place the limiters and MP2 under the MP4 bus
    set x_limiter [expr {$x_bus + 0.26}]
    set x_right_column [expr {$x_limiter + $length(MP3) + 0.42}]
    set x_bus4 [expr {$x_right_column + 0.40}]
    set x_mp2_gate [expr {$x_bus4 + 0.42}]
    set x_mp2_drain [expr {$x_bus4 - 0.43}]

    # Keep a column of n-taps right of the MP2 gate contact, on the ring's grid
    set x_tap_column [expr {$P * ceil(($x_mp2_gate + 0.29 + 0.14) / $P - 1e-9)}]

    # Drop Y between the left net's riser and A's gate contact
    set x_y [expr {min($x_left + 0.97, $x_a - 0.45)}]

    # Place MI1 with its first gate just right of A, and its VDDL taps left of it
    set x_mi1 [expr {$x_a + 0.345 - 0.28 - $length(MI1) / 2.0}]
    set x_mi1_drain [expr {$x_mi1 + $width(MI1) + 0.16}]
    set x_vddl [expr {$x_mi1 - 0.30 - 2 * $P}]

    set slice [dict create x_bus $x_bus]
    foreach name {x_left x_mn1 end_mn1 x_a x_abar x_mn2 end_mn2 x_mi2 end_mi2 x_ground
        x_limiter x_right_column x_bus4 x_mp2_gate x_mp2_drain x_tap_column x_y x_mi1 x_mi1_drain
        x_vddl x_mo2 x_mo2_drain} {
        dict set slice $name [set $name]
    }
    dict set slice left_edge [expr {min($x_bus - 0.74, $x_ground - 0.45, $x_vddl - 0.30)}]
    dict set slice right_edge [expr {max($x_tap_column + $P, $end_mn2 + 0.30, $end_mi2 + 0.30,
        $x_mi1_drain + 0.45, $x_mo2 + $width(MO2) + 0.30)}]
    return $slice
}

# Build the tile
proc ::bits::build {record_path out} {
    variable root
    variable structure
    variable single
    variable expected_first
    variable most_bits
    variable shortest
    set P $::primitives::pitch

    # Read the record and find the leaves
    set record [read_cell $root $record_path $structure $expected_first $single]
    set cell [dict get $record cell]
    set bits [dict get $record bits]
    if {$bits < 2 || $bits > $most_bits} {
        error "record $record_path has $bits bits, but the tile's floorplan draws 2 to $most_bits"
    }
    set resistor [dict get $record resistors RBB]
    if {[dict get $resistor segments] != 1} {
        error "the tile's RBB has [dict get $resistor segments] segments, but the tiler draws it as one"
    }
    set body [expr {[dict get $resistor l] - 0.16}]
    if {[dict get $resistor l] < $shortest - 1e-9} {
        error "the tile's RBB has l = [dict get $resistor l] um, shorter than the $shortest um that the tile's sizing tries at least"
    }
    start_cell $cell

    # Plan the slices from the left
    #
    # The first slice keeps clear of the deep n-well ring and of the pwell
    # wire, which drops from the p-tap ring's left column to RBB. The pitch
    # is the widest slice's reach, on the ring's grid.
    set ring_x0 1.16
    set x_pwell [expr {$ring_x0 + $P / 2.0}]
    set probe [plan 0.0 n w l span]
    if {[dict get $probe x_y] < [dict get $probe x_left] + 0.60} {
        error "MN1 of $n(MN1) fingers leaves no room for Y between the left net and A"
    }
    set first_bus [expr {max($P, $x_pwell + 0.30) - [dict get $probe left_edge]}]
    set pitch [expr {$P * ceil(([dict get $probe right_edge] - [dict get $probe left_edge]) / $P - 1e-9)}]
    set slices {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend slices [plan [expr {$first_bus + $bit * $pitch}] n w l span]
    }
    set last [lindex $slices end]

    # Plan the pocket, one p-well under every slice
    set y_low 1.94
    set lift [expr {$P * ceil(($w(MI2) + 0.78) / $P - 1e-9)}]
    set y_row [expr {$y_low + $lift}]
    set ring_y0 1.16
    set ring_rows [expr {6 + int(round($lift / $P))}]
    set right_end [expr {max([dict get $last end_mn2], [dict get $last end_mi2]) + 0.30}]
    set ring_columns [expr {int(ceil(($right_end + $P - $ring_x0) / $P - 1e-9))}]
    set ring_x1 [expr {$ring_x0 + $ring_columns * $P}]
    set ring_y1 [expr {$ring_y0 + $ring_rows * $P}]
    set pocket_left [expr {$ring_x0 - 0.13}]
    set pocket_right [expr {$ring_x1 + 0.13}]
    set pocket_bottom [expr {$ring_y0 - 0.13}]
    set pocket_top [expr {$ring_y1 + 0.13}]

    # Plan the loads' band above the pocket and the limiters above it
    #
    # The right net crosses the band on metal1 at y_cross, above the gate
    # contacts, and the left net on a metal3 track at y_track.
    set y_band [expr {$pocket_top + 0.55}]
    set strip_pmos [expr {$y_band + $w(MP1) + 0.235 + 0.085}]
    set y_cross [expr {$strip_pmos + 0.50}]
    set y_track [expr {$y_cross + 0.50}]
    set y_limiters [expr {$y_track + 0.45}]
    set limiter_rows [::primitives::limiter_rows [dict create MP3 $n(MP3) MP4 $n(MP4)] \
        [dict create MP3 $s(MP3) MP4 $s(MP4)] $y_limiters]
    set limiter_top [expr {[lindex $limiter_rows end end] + $w(MP3) + 0.235 + 0.25}]

    # Size the deep n-well
    set right_edge [expr {max([dict get $last x_tap_column] + $P, $pocket_right + 0.55)}]
    lassign [dnwell_size $right_edge $limiter_top] columns_dnw rows_dnw
    set width_dnw [expr {$columns_dnw * $P}]
    set height_dnw [expr {$rows_dnw * $P}]
    set ring_inner_right [expr {$width_dnw - $P}]

    # Draw the deep n-well, its n-well and the isolated p-well
    rect dnwell 0 0 $width_dnw $height_dnw
    pocket_wells $width_dnw $height_dnw $pocket_left $pocket_bottom $pocket_right $pocket_top

    # Ring the deep n-well edge with n-taps on VDDH
    dnwell_ring $columns_dnw $rows_dnw

    # Ring the pocket with p-taps on pwell
    ptap_ring $ring_x0 $ring_y0 $ring_columns $ring_rows

    # Plan the substrate below the deep n-well
    #
    # The output NMOS stand under their slices, above the VSS rail. The
    # VDDL n-well keeps 4.5 um from the deep n-well (nwell.7), and its
    # taps and MI1's sources share one metal1 rail.
    set y_mo2 -2.20
    set rail_bottom -3.98
    set y_rail [expr {$rail_bottom + $P / 2.0}]
    set top_mi1 [expr {-4.5 - 0.56}]
    set y_mi1 [expr {$top_mi1 - $w(MI1)}]
    set bottom_mi1 [expr {$y_mi1 - 0.56}]
    set y_label [expr {$rail_bottom - 0.30}]
    set x_vss [expr {-0.40 - 0.60}]
    set x_rail0 [expr {$x_vss - $P / 2.0}]

    # Draw each slice
    set index 0
    set vddl_taps {}
    set limiter_gates {}
    set ports {}
    set left_spans {}
    foreach slice $slices {
        dict with slice {}

        # Place the pocket's rows
        set mn1 [row $leaf_name(MN1) $n(MN1) $w(MN1) $l(MN1) $x_mn1 $y_row $first_of(MN1)]
        set mi2 [row $leaf_name(MI2) $n(MI2) $w(MI2) $l(MI2) $x_mi2 $y_low $first_of(MI2)]
        set mn2 [row $leaf_name(MN2) $n(MN2) $w(MN2) $l(MN2) $x_mn2 $y_row $first_of(MN2)]

        # Strap the sources and drop them to the VSS rail at x_ground
        lassign [pocket_straps $mn1 $mi2 $mn2 $x_ground] x_left x_right
        wire2 $x_ground [band $mn1 S] $x_ground $y_rail
        via $x_ground $y_rail y

        # Take each pull-down's drains up from its first source column
        set y_bridge [band $mn1 D]
        via $x_left $y_bridge x
        via $x_right $y_bridge x

        # Join the inputs between the pull-downs, A to MN1 and MI2, abar to MN2
        lassign [pocket_inputs $mn1 $mi2 $mn2 $x_a [expr {$x_a - $end_mn1}] $x_abar] strip_mi2 y_abar_via

        # Place the loads and the output PMOS in the band
        set mp1 [row $leaf_name(MP1) 1 $w(MP1) $l(MP1) [expr {$x_bus - 0.14}] $y_band source]
        set mp2 [row $leaf_name(MP2) 1 $w(MP2) $l(MP2) [expr {$x_bus4 - 0.57}] $y_band drain]
        set x_mo1 [expr {$x_y - 0.14}]
        set mo1 [row $leaf_name(MO1) $n(MO1) $w(MO1) $l(MO1) $x_mo1 $y_band $first_of(MO1)]

        # Tie MP1's drain to the left net, and its gate to the right net
        set end_mp1 [dict get $mp1 x1]
        strap $mp1 D "" [expr {$x_left + 0.16}]
        via $x_left [band $mp1 D] x
        set gate_mp1 [expr {$end_mp1 + 0.135}]
        rect locali [lindex [dict get $mp1 gates] end] [lindex [dict get $mp1 strip] 0] \
            [expr {$gate_mp1 + 0.145}] [lindex [dict get $mp1 strip] 1]
        mcon $gate_mp1 $strip_pmos
        rect metal1 [expr {$gate_mp1 - 0.145}] [expr {$strip_pmos - 0.115}] \
            [expr {$gate_mp1 + 0.145}] [expr {$y_cross + 0.16}]

        # Tie MP2's drain to the right net, and bring its gate out past the MP4 bus
        rect metal1 [expr {$x_mp2_drain - 0.115}] [band $mp2 D bottom] \
            [expr {$x_mp2_drain + 0.115}] [expr {$y_cross + 0.16}]
        rect locali [lindex [dict get $mp2 gates] 0] [lindex [dict get $mp2 strip] 0] \
            [expr {$x_mp2_gate + 0.145}] [lindex [dict get $mp2 strip] 1]
        mcon $x_mp2_gate $strip_pmos
        via $x_mp2_gate $strip_pmos y


        # Tie MO1's drain down to Y, and its source to the slice's n-tap column on metal3
        set y_mo1_source [strap_out $mo1 S]
        set y_mo1_drain [strap_out $mo1 D]
        set gate_mo1 [gate_contact $mo1 right 0.40]
        via $x_y $y_mo1_drain y
        set x_mo1_source [lindex [columns $mo1 S] end]
        set y_column_low [expr {$height_dnw - 2 * $P - $P * floor(($height_dnw - 2 * $P - $y_band) / $P + 1e-9)}]
        set y_supply [expr {$y_column_low + $P / 2.0}]
        set x_column [expr {$x_tap_column + $P / 2.0}]
        via $x_mo1_source $y_mo1_source y
        wire2 $x_mo1_source $y_mo1_source $x_mo1_source $y_supply
        via2 $x_mo1_source $y_supply
        via2 $x_column $y_supply
        via $x_column $y_supply y
        rect metal3 [expr {$x_mo1_source - 0.17}] [expr {$y_supply - 0.17}] [expr {$x_column + 0.17}] [expr {$y_supply + 0.17}]

        # Run the right net on metal1 above the band, from MN2 up
        #
        # The riser jogs on metal2 over the p-tap ring where MN2's first
        # source lies under MO1's vias, or right of MP2's drain, since the
        # line cannot pass the MP4 bus.
        rect metal1 [expr {$gate_mp1 - 0.145}] [expr {$y_cross - 0.16}] \
            [expr {$x_mp2_drain + 0.115}] [expr {$y_cross + 0.16}]
        set x_rise [expr {max($x_right, [lindex $gate_mo1 0] + 0.45, $x_mo1_source + 0.45)}]
        set x_rise [expr {min($x_rise, $x_mp2_drain - 0.30)}]
        if {$x_rise < [lindex $gate_mo1 0] + 0.45 || $x_rise < $x_mo1_source + 0.45} {
            error "MO1 of $n(MO1) fingers leaves no room for the right net's riser left of MP2's drain"
        }
        set y_jog [expr {$ring_y1 - $P / 2.0}]
        wire2 $x_right $y_bridge $x_right $y_jog $x_rise $y_jog $x_rise $y_cross
        via $x_rise $y_cross x

        # Run the left net on a metal3 track, and down on metal3 to MO2
        track $y_track [list $x_left $y_bridge {*}$gate_mo1 $x_mp2_gate $strip_pmos]
        set track_xs [list $x_left [lindex $gate_mo1 0] $x_mp2_gate]
        lappend left_spans [list [expr {[tcl::mathfunc::min {*}$track_xs] - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$track_xs] + 0.17}]]

        # Place the output NMOS under the slice, with its gate contact under x_left
        set mo2 [row $leaf_name(MO2) $n(MO2) $w(MO2) $l(MO2) $x_mo2 $y_mo2 $first_of(MO2)]
        set gate_mo2 [gate_contact $mo2 left 0.40]
        set y_drop [expr {[lindex $gate_mo2 1] + 0.55}]
        wire2 {*}$gate_mo2 $x_left $y_drop
        via2 $x_left $y_drop
        rect metal3 [expr {$x_left - 0.17}] [expr {$y_drop - 0.17}] [expr {$x_left + 0.17}] [expr {$y_track + 0.17}]

        # Tie MO2's drain to Y, and its source to the rail
        set y_output [strap_out $mo2 D]
        via $x_mo2_drain $y_output y
        wire2 $x_y $y_mo1_drain $x_y $y_output $x_mo2_drain $y_output
        set y_mo2_source [strap_out $mo2 S]
        set x_source_mo2 [lindex [columns $mo2 S] 0]
        rect metal1 [expr {$x_source_mo2 - 0.115}] [expr {$rail_bottom + $P}] \
            [expr {$x_source_mo2 + 0.115}] $y_mo2_source

        # Draw the limiter rows and their buses
        set x_left_link [expr {$index == 0 ? $P - 0.10 : [dict get [lindex $slices $index-1] x_tap_column] + $P - 0.10}]
        set x_right_link [expr {$x_tap_column + 0.10}]
        set limiter [::primitives::limiters $limiter_rows leaf_name w l s $x_limiter $x_bus $x_bus4 \
            $x_left_link $x_right_link]
        rect metal1 [expr {$x_bus - 0.115}] $y_band [expr {$x_bus + 0.115}] [dict get $limiter top_mp3]
        rect metal1 [expr {$x_bus4 - 0.115}] $y_band [expr {$x_bus4 + 0.115}] [dict get $limiter top_mp4]

        # Take the limiter gates to the contact at the top left
        set x_limiter_gate [expr {$x_bus - 0.45}]
        set y_limiter_gate [dict get $limiter y_gate]
        set strips [dict get $limiter strips]
        rect locali [expr {$x_limiter_gate - 0.145}] [lindex $strips end] [dict get $limiter x_gate_line] \
            [expr {[lindex $strips end] + 0.17}]
        mcon $x_limiter_gate $y_limiter_gate
        via $x_limiter_gate $y_limiter_gate x
        lappend limiter_gates $x_limiter_gate

        # Run the n-tap column from the top ring down to the band
        set y_column [expr {$height_dnw - 2 * $P}]
        while {$y_column >= $y_band} {
            place ntap_strip 0 $x_tap_column $y_column
            set y_column [expr {$y_column - $P}]
        }

        # Place the VDDL inverter's PMOS under the slice, A dropping to its gate
        set y_abar_jog [expr {($pocket_bottom + $P) / 2.0}]
        set mi1 [input_pmos $leaf_name(MI1) $n(MI1) $w(MI1) $l(MI1) $first_of(MI1) $x_mi1 $y_mi1 \
            $x_a $strip_mi2 $x_abar $y_abar_via $y_abar_jog]

        # Tie MI1's sources and well to two VDDL taps left of it
        for {set i 0} {$i < 2} {incr i} {
            place ntap_strip 0 [expr {$x_vddl + $i * $P}] $y_mi1
        }
        strap $mi1 S $x_vddl
        lappend vddl_taps [list $x_vddl [expr {$x_mi1_drain + 0.16}]]

        # Keep the port positions
        dict set ports A$index [list $x_a [expr {$y_label + 0.13}]]
        dict set ports Y$index [list $x_mo2_drain $y_output]
        incr index
    }

    # Join the VDDL taps and MI1's sources on one metal1 rail, in one n-well
    set first_vddl [lindex $vddl_taps 0 0]
    set last_vddl [lindex $vddl_taps end 1]
    rect metal1 $first_vddl $y_mi1 $last_vddl [expr {$y_mi1 + 0.38}]
    rect nwell [expr {$first_vddl - 0.18}] $bottom_mi1 [expr {$last_vddl + 0.56}] [expr {$top_mi1 + 0.56}]

    # Join the limiter gates on metal2 along the top, and take them to VSS left of the deep n-well
    wire2 [lindex $limiter_gates end] $y_limiter_gate $x_vss $y_limiter_gate $x_vss $y_rail
    via $x_vss $y_rail y

    # Lay the VSS rail of p-taps under the output NMOS
    set rail_units [expr {int(ceil(($width_dnw + 0.40 - $x_rail0) / $P))}]
    for {set i 0} {$i < $rail_units} {incr i} {
        place ptap_strip 0 [expr {$x_rail0 + $i * $P}] $rail_bottom
    }

    # Place the body-bias resistor left of the first MI1, under the rail
    #
    # The pwell wire drops from the p-tap ring's lower left corner, down
    # the ring's left column, to the resistor's head.
    set y_pwell [expr {$ring_y0 + $P / 2.0}]
    set y_resistor [expr {$bottom_mi1 - 0.80 - 0.35}]
    set x_head $x_pwell
    set x_body0 [expr {$x_head - 0.30 + 2.16}]
    set x_end [expr {$x_body0 + $body}]
    rect xpc [expr {$x_head - 0.30}] $y_resistor $x_body0 [expr {$y_resistor + 0.35}]
    rect uhrpoly $x_body0 $y_resistor $x_end [expr {$y_resistor + 0.35}]
    rect xpc $x_end $y_resistor [expr {$x_end + 2.16}] [expr {$y_resistor + 0.35}]
    set y_head [expr {$y_resistor + 0.175}]
    mcon $x_head $y_head
    via $x_head $y_head x
    via $x_pwell $y_pwell y
    wire2 $x_pwell $y_pwell $x_pwell $y_head
    set x_vbb [expr {$x_end + 2.16 - 0.30}]
    rect mcon [expr {$x_vbb - 0.085}] [expr {$y_head - 0.085}] [expr {$x_vbb + 0.085}] [expr {$y_head + 0.085}]

    # Find the edges that the pins and straps reach
    #
    # They run from the tile's drawn bottom to the top of the n-tap ring. The
    # n-well above the ring would take them to the abstract's edge, where a
    # tile placed above could touch them.
    select top cell
    lassign [select bbox] - bottom
    set y0 [expr {$bottom / 200.0}]
    set y1 $height_dnw

    # Raise every A and Y to a metal4 pin
    #
    # The pins run down to the bottom edge, as in the one-bit cell, and a Y
    # whose A stands too close for two pins side by side runs up to the top.
    set index 1
    set keepouts {}
    foreach prefix {A Y} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lassign [dict get $ports $prefix$bit] x y
            if {$prefix eq "A"} {
                pin_pad A$bit $x $y $y0 $index input
            } else {
                set x_input [lindex [dict get $ports A$bit] 0]
                pin_pad Y$bit $x $y [output_edge $x_input $x $y0 $y1] $index output
            }
            lappend keepouts [keepout $x]
            incr index
        }
    }

    # Run VBB's strap from the resistor's free end
    #
    # The first slice's pins lie over the resistor, so the contact is
    # carried right on metal1 to the first place that clears them. The
    # stack stands 0.1 um above the contact, so that its metal3 pad stays
    # inside the drawn tile.
    set y_stack [expr {$y_head + 0.10}]
    set candidates {}
    foreach x [span_steps $x_vbb [expr {$x_vbb + 8.00}]] {
        if {$x > $x_vbb && ![vacant metal1,via1 [expr {$x_vbb + 0.44}] [expr {$y_head - 0.27}] \
            [expr {$x + 0.30}] [expr {$y_stack + 0.27}]]} {
            break
        }
        lappend candidates $x
    }
    set x_vbb_strap [preferred_site VBB $candidates $y_stack $keepouts $left_spans]
    rect metal1 [expr {$x_vbb - 0.30}] [expr {$y_head - 0.13}] [expr {max($x_vbb + 0.30, $x_vbb_strap + 0.16)}] \
        [expr {$y_stack + 0.13}]
    set vbb [supply_strap VBB $x_vbb_strap $y_stack $y0 $y1 [expr {$index + 2}] power]

    # Run VSS's, VDDH's and VDDL's straps from the VSS rail, the top of the
    # n-tap ring and the VDDL rail
    #
    # Each strap keeps off the slices' left-net tracks on metal3 where it
    # can, since their coupling to metal4 adds to the falling edge's node.
    set rail_end [expr {$x_rail0 + $rail_units * $P}]
    lappend keepouts $vbb
    set x_vss_strap [preferred_site VSS [span_steps [expr {$x_rail0 + 0.80}] [expr {$rail_end - 0.80}]] \
        $y_rail $keepouts $left_spans]
    lappend keepouts [supply_strap VSS $x_vss_strap $y_rail $y0 $y1 [expr {$index + 3}] ground]
    set y_ring [expr {$height_dnw - $P / 2.0}]
    set x_vddh [preferred_site VDDH [span_steps $P [expr {$width_dnw - $P}]] $y_ring $keepouts $left_spans]
    lappend keepouts [supply_strap VDDH $x_vddh $y_ring $y0 $y1 [expr {$index + 1}] power]
    set y_vddl [expr {$y_mi1 + 0.19}]
    set x_vddl_strap [preferred_site VDDL [span_steps [expr {$first_vddl + 0.80}] [expr {$last_vddl - 0.80}]] \
        $y_vddl $keepouts $left_spans]
    supply_strap VDDL $x_vddl_strap $y_vddl $y0 $y1 $index power

    # Label the p-well for the benches
    label_on pwell metal2 [expr {$x_pwell - 0.13}] $y_label [expr {$x_pwell + 0.13}] [expr {$y_label + 0.26}]

    # Save, with the leaves named without a path
    set path [save_cell $out $cell]

    set area [Area]
    puts [format "bits: wrote %s.mag, %d bits, %.2f x %.2f um, %.1f um2, %.1f um2 per bit" \
        $path $bits {*}[lrange $area 0 1] [lindex $area 2] [expr {[lindex $area 2] / $bits}]]

    # Set the area per bit against the one-bit cell's
    if {[info exists ::env(DRAINSHIFT_BIT_LAYOUT)]} {
        set bit_layout $::env(DRAINSHIFT_BIT_LAYOUT)
        if {![file readable $bit_layout]} {
            error "the one-bit layout $bit_layout cannot be read"
        }
        set channel [open $bit_layout r]
        set header [gets $channel]
        close $channel
        if {$header ne "magic"} {
            error "the one-bit layout $bit_layout is not a Magic file"
        }
        load [file rootname $bit_layout] -silent
        set single [lindex [Area] 2]
        if {$single < 1.0} {
            error "the one-bit layout $bit_layout draws less than 1 um2"
        }
        puts [format "bits: %.1f um2 per bit against %.1f um2 for the one-bit cell %s, %.2f of it" \
            [expr {[lindex $area 2] / $bits}] $single [file tail $bit_layout] [expr {[lindex $area 2] / $bits / $single}]]
    }
}

# Return the width, height and area of the loaded cell's drawn layers
proc ::bits::Area {} {
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    return [list $width $height [expr {$width * $height}]]
}

# Run, and exit non-zero on any error
::primitives::main bits ::bits::build targets/shifter8.tcl build/shifter8
