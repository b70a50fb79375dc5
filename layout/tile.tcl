# Floorplan of the one-bit level shifter
#
# Run from the repository's root in Magic's batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tile.tcl
# DRAINSHIFT_RECORD names the sizing record (default targets/shifter.tcl) and
# DRAINSHIFT_OUT the output folder (default build/shifter). The top cell
# refers to the leaves by name only, so whoever reads it must put
# layout/leaf on Magic's search path. The drawing primitives are in
# layout/primitives.tcl.
#
# Coordinates are in um. The deep n-well's lower left corner is the origin.

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

namespace eval ::tile {
    namespace import ::primitives::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The load structure that the floorplan draws
    variable structure limited

    # Devices that the floorplan draws as a single finger
    variable single {MP1 MP2}

    # The first contact column that the floorplan's routing expects
    #
    # The output inverter is strapped outside its rows and the limiters are
    # turned stage by stage, so their rows may start with either column.
    variable expected_first {
        MI1 source MI2 source MN1 source MN2 source MP1 source MP2 source
    }
}

# Build the cell
proc ::tile::build {record_path out} {
    variable root
    variable structure
    variable single
    variable expected_first
    set P $::primitives::pitch

    # Read the record and find the leaves
    set record [read_cell $root $record_path $structure $expected_first $single]
    set cell [dict get $record cell]
    set resistor [dict get $record resistors RBB]
    set segment [check_size "resistor RBB" rbb_segment "" [dict get $resistor l]]
    set segments [dict get $resistor segments]
    start_cell $cell

    # Place the devices in the pocket band, MO1, MP1 and MP2 left of the pocket
    #
    # MO1's gate contact stands 0.4 um past its right end, and the MP3 bus
    # at x_bus keeps 0.14 um from it. MP1's source column lies under the bus.
    # The MP4 bus drops at x_drop between MP1 and MP2, onto MP2's source.
    # The pocket holds two rows, MI2 low and the pull-downs MN1 and MN2 side
    # by side above it, so that lift raises the band above MI2's row.
    set y_low 1.94
    set lift [expr {$P * ceil(($w(MI2) + 0.78) / $P - 1e-9)}]
    set y_row [expr {$y_low + $lift}]
    set x_mo1 0.80
    set x_bus [expr {$x_mo1 + $span(MO1) + 0.85}]
    set x_mp1 [expr {$x_bus - 0.14}]
    set end_mp1 [expr {$x_mp1 + $span(MP1)}]
    set x_drop [expr {$end_mp1 + 0.65}]
    set x_mp2 [expr {$x_drop + 0.45}]
    set end_mp2 [expr {$x_mp2 + $span(MP2)}]
    set pocket_left [expr {$end_mp2 + 0.40}]
    set ring_x0 [expr {$pocket_left + 0.13}]
    set ring_y0 1.16
    set ring_rows [expr {6 + int(round($lift / $P))}]

    # Place MO2 left of the deep n-well, and the VSS rail's first unit left of it
    set end_mo2 -0.80
    set x_mo2 [expr {$end_mo2 - $span(MO2)}]
    set x_vss [expr {$x_mo2 - 1.00}]
    set x_rail0 [expr {$x_vss - $P}]

    # Plan the pocket's columns from the ground drop on the left
    #
    # A and abar drop between MN1 and MN2, A at x_a and abar at x_abar, where
    # the gate contacts of MN1 and MN2 stand off their rows. MI2 is centred
    # under them, shifted so that x_abar meets one of its source columns,
    # where a via on its drain strap clears the strap's mcons. The ground
    # drop stands on the VSS rail's grid, left of everything.
    set standoff 0.40
    set x_ground [expr {$x_rail0 + $P * ceil(($ring_x0 + $P + 0.45 - $x_rail0) / $P - 1e-9)}]
    set x_mn1 0.0
    set end_mn1 $span(MN1)
    set x_a [expr {$end_mn1 + $standoff}]
    set x_abar [expr {$x_a + 0.60}]
    set x_mn2 [expr {$x_abar + $standoff}]
    set end_mn2 [expr {$x_mn2 + $span(MN2)}]
    set step [expr {$l(MI2) + 0.28}]
    set centred [expr {($x_a + $x_abar - $span(MI2)) / 2.0}]
    set pair [expr {int(round(($x_abar - $centred - 0.14) / (2 * $step)))}]
    set pair [expr {max(0, min($pair, $n(MI2) / 2))}]
    set x_mi2 [expr {$x_abar - 0.14 - 2 * $pair * $step}]
    set end_mi2 [expr {$x_mi2 + $span(MI2)}]
    set shift [expr {$x_ground + 0.45 - min($x_mn1, $x_mi2)}]
    foreach name {x_mn1 end_mn1 x_a x_abar x_mn2 end_mn2 x_mi2 end_mi2} {
        set $name [expr {[set $name] + $shift}]
    }

    set right_end [expr {max($end_mn2, $end_mi2) + 0.30}]
    set ring_columns [expr {int(ceil(($right_end + $P - $ring_x0) / $P - 1e-9))}]
    set ring_x1 [expr {$ring_x0 + $ring_columns * $P}]
    set ring_y1 [expr {$ring_y0 + $ring_rows * $P}]
    set pocket_right [expr {$ring_x1 + 0.13}]
    set pocket_bottom [expr {$ring_y0 - 0.13}]
    set pocket_top [expr {$ring_y1 + 0.13}]
    set y_jog [expr {4.80 + $lift}]

    # Plan the limiters above the pocket band
    #
    # The MP3 bus runs 0.26 um left of the limiters and the MP4 bus 0.4 um
    # right of their right column, clear of the rows' pads. The lowest row
    # clears the right net's metal1 run at y_cross.
    set x_limiter [expr {$x_bus + 0.26}]
    set x_right_column [expr {$x_limiter + $l(MP3) + 0.42}]
    set x_bus4 [expr {$x_right_column + 0.40}]
    set x_gate_line [expr {$x_limiter + 0.28 + $l(MP3) / 2.0}]
    set y_limiters [expr {5.20 + $lift}]
    set limiter_rows [limiter_rows [dict create MP3 $n(MP3) MP4 $n(MP4)] \
        [dict create MP3 $s(MP3) MP4 $s(MP4)] $y_limiters]
    set limiter_top [expr {[lindex $limiter_rows end end] + $w(MP3) + 0.235 + 0.25}]

    # Keep a column of n-taps right of the MP4 bus, on the ring's grid
    #
    # It keeps the right ends of long limiter rows within 15 um of a tap
    # (LU.3) however tall the stack grows.
    set x_tap_column [expr {$P * ceil(($x_bus4 + 0.40) / $P - 1e-9)}]

    # Size the deep n-well
    set right_edge [expr {max($x_tap_column + $P, $pocket_right + 0.55)}]
    lassign [dnwell_size $right_edge $limiter_top] columns_dnw rows_dnw
    set width_dnw [expr {$columns_dnw * $P}]
    set height_dnw [expr {$rows_dnw * $P}]
    set ring_inner_right [expr {$width_dnw - $P}]

    # Draw the deep n-well, its n-well and the isolated p-well
    rect dnwell 0 0 $width_dnw $height_dnw
    pocket_wells $width_dnw $height_dnw $pocket_left $pocket_bottom $pocket_right $pocket_top

    # Ring the deep n-well edge with n-taps on VDDH
    dnwell_ring $columns_dnw $rows_dnw

    # Run the n-tap column from the top ring down to just above the MP4 bus's jog
    set y_tap [expr {$height_dnw - 2 * $P}]
    while {$y_tap >= $y_jog + 0.30} {
        place ntap_strip 0 $x_tap_column $y_tap
        set y_tap [expr {$y_tap - $P}]
    }

    # Ring the pocket with p-taps on pwell
    ptap_ring $ring_x0 $ring_y0 $ring_columns $ring_rows

    # Place the rows of the pocket band
    set mo1 [row $leaf_name(MO1) $n(MO1) $w(MO1) $l(MO1) $x_mo1 $y_row $first_of(MO1)]
    set mp1 [row $leaf_name(MP1) $n(MP1) $w(MP1) $l(MP1) $x_mp1 $y_row $first_of(MP1)]
    set mn1 [row $leaf_name(MN1) $n(MN1) $w(MN1) $l(MN1) $x_mn1 $y_row $first_of(MN1)]
    set mi2 [row $leaf_name(MI2) $n(MI2) $w(MI2) $l(MI2) $x_mi2 $y_low $first_of(MI2)]
    set mn2 [row $leaf_name(MN2) $n(MN2) $w(MN2) $l(MN2) $x_mn2 $y_row $first_of(MN2)]
    set mp2 [row $leaf_name(MP2) $n(MP2) $w(MP2) $l(MP2) $x_mp2 $y_row $first_of(MP2)]

    # Strap the pull-down row and MI2's sources, and drop both at x_ground
    lassign [pocket_straps $mn1 $mi2 $mn2 $x_ground] x_left x_right

    # Join the inputs between the pull-downs, A to MN1 and MI2, abar to MN2
    lassign [pocket_inputs $mn1 $mi2 $mn2 $x_a $standoff $x_abar] y_a_via y_abar_via

    # Tie the left drains to MP1
    set y_bridge [band $mn1 D]
    via $x_left $y_bridge x
    set x_mp1_drain [expr {$end_mp1 + 0.16}]
    strap $mp1 D "" [expr {$x_mp1_drain + 0.16}]
    via $x_mp1_drain $y_bridge x

    # Reach MP2's drain past its right end
    set x_mp2_drain [expr {$end_mp2 + 0.16}]
    strap $mp2 D "" [expr {$x_mp2_drain + 0.115}]

    # Reach the gates of MP1 and MP2
    set strip_pmos [strip_centre $mp1]
    set gate_mp1 [expr {$end_mp1 + 0.135}]
    rect locali [lindex [dict get $mp1 gates] end] [lindex [dict get $mp1 strip] 0] \
        [expr {$gate_mp1 + 0.145}] [lindex [dict get $mp1 strip] 1]
    mcon $gate_mp1 $strip_pmos

    set gate_mp2 [lindex [dict get $mp2 gates] 0]
    mcon $gate_mp2 $strip_pmos
    set x_mp2_gate [expr {$gate_mp2 - 0.345}]
    rect metal1 [expr {$x_mp2_gate - 0.16}] [expr {$strip_pmos - 0.13}] $gate_mp2 [expr {$strip_pmos + 0.13}]
    via $x_mp2_gate $strip_pmos x

    # Place the output NMOS in the substrate left of the deep n-well
    set mo2 [row $leaf_name(MO2) $n(MO2) $w(MO2) $l(MO2) $x_mo2 [expr {0.90 + $lift}] $first_of(MO2)]

    # Reach the output inverter's gates past the outer ends of its rows
    set gate_mo1 [gate_contact $mo1 right 0.40]
    set gate_mo2 [gate_contact $mo2 left 0.40]

    # Run the left net to the loads and the output inverter
    #
    # A metal3 track at y_left takes MN1's drains left over MP2, MP1 and MO1
    # to MO2, so that Y can pass under it on metal2.
    set y_left [expr {3.68 + $lift}]
    track $y_left [list $x_left $y_bridge $x_mp1_drain $y_bridge $x_mp2_gate $strip_pmos {*}$gate_mo1 {*}$gate_mo2]
    set track_xs [list $x_left $x_mp1_drain $x_mp2_gate [lindex $gate_mo1 0] [lindex $gate_mo2 0]]
    set left_span [list [expr {[tcl::mathfunc::min {*}$track_xs] - 0.17}] [expr {[tcl::mathfunc::max {*}$track_xs] + 0.17}]]

    # Run the right net left on metal1 above the pocket, to MP2's drain and MP1's gate
    set y_cross [expr {4.34 + $lift}]
    via $x_right $y_bridge x
    wire2 $x_right $y_bridge $x_right $y_cross
    via $x_right $y_cross x
    rect metal1 [expr {$gate_mp1 - 0.145}] [expr {$y_cross - 0.16}] [expr {$x_right + 0.16}] [expr {$y_cross + 0.16}]
    rect metal1 [expr {$gate_mp1 - 0.145}] [expr {$strip_pmos - 0.115}] [expr {$gate_mp1 + 0.145}] [expr {$y_cross + 0.16}]
    rect metal1 [expr {$x_mp2_drain - 0.115}] [band $mp2 D bottom] [expr {$x_mp2_drain + 0.115}] [expr {$y_cross + 0.16}]

    # Tie MO1's sources to the ring and the output drains on Y
    strap_out $mo1 S 0.40
    set y_mo1_drain [strap_out $mo1 D]
    set y_output [strap_out $mo2 D]
    set x_mo1_drain [lindex [columns $mo1 D] 0]
    set x_mo2_drain [lindex [columns $mo2 D] end]
    via $x_mo1_drain $y_mo1_drain y
    via $x_mo2_drain $y_output y
    wire2 $x_mo1_drain $y_mo1_drain $x_mo1_drain $y_output $x_mo2_drain $y_output

    # Tie MP2's source to the MP4 bus's drop, which passes the right net on metal2
    strap $mp2 S [expr {$x_drop - 0.16}]
    via $x_drop [band $mp2 S] x
    via $x_drop $y_jog y
    wire2 $x_drop [band $mp2 S] $x_drop $y_jog

    # Draw the limiter rows, each last stage's source running to the ring
    set limiter [limiters $limiter_rows leaf_name w l s $x_limiter $x_bus $x_bus4 \
        [expr {$P - 0.10}] [expr {$ring_inner_right + 0.10}]]

    # Run the two buses down to the pocket band
    #
    # The MP3 bus drops straight onto MP1's source. The MP4 bus drops to
    # y_jog, above the right net's run, and crosses to x_drop.
    rect metal1 [expr {$x_bus - 0.115}] $y_row [expr {$x_bus + 0.115}] [dict get $limiter top_mp3]
    rect metal1 [expr {$x_bus4 - 0.115}] [expr {$y_jog - 0.115}] [expr {$x_bus4 + 0.115}] \
        [dict get $limiter top_mp4]
    rect metal1 [expr {min($x_bus4, $x_drop) - 0.115}] [expr {$y_jog - 0.115}] \
        [expr {max($x_bus4, $x_drop) + 0.115}] [expr {$y_jog + 0.115}]

    # Take the limiter gates to VSS past the top left
    set strips [dict get $limiter strips]
    set y_limiter_gate [dict get $limiter y_gate]
    set x_limiter_gate [expr {$x_bus - 0.45}]
    rect locali [expr {$x_limiter_gate - 0.145}] [lindex $strips end] $x_gate_line [expr {[lindex $strips end] + 0.17}]
    mcon $x_limiter_gate $y_limiter_gate
    via $x_limiter_gate $y_limiter_gate x

    # Lay the VSS rail of p-taps below the deep n-well
    set rail_bottom [expr {-0.40 - 0.18 - $P}]
    set rail_units [expr {int(ceil(($width_dnw + 0.40 - $x_rail0) / $P))}]
    for {set i 0} {$i < $rail_units} {incr i} {
        place ptap_strip 0 [expr {$x_rail0 + $i * $P}] $rail_bottom
    }
    set y_rail [expr {$rail_bottom + $P / 2.0}]

    # Tie the limiter gates, MO2 and the pull-downs to the rail
    wire2 $x_limiter_gate $y_limiter_gate $x_vss $y_limiter_gate $x_vss $y_rail
    via $x_vss $y_rail y
    set y_mo2_source [strap_out $mo2 S]
    set x_source_mo2 [lindex [columns $mo2 S] 0]
    rect metal1 [expr {$x_source_mo2 - 0.115}] [expr {$rail_bottom + $P}] \
        [expr {$x_source_mo2 + 0.115}] $y_mo2_source
    wire2 $x_ground [band $mn1 S] $x_ground $y_rail
    via $x_ground $y_rail y

    # Place the VDDL inverter's PMOS in its own n-well under the pocket
    #
    # Its n-well keeps 4.5 um from the deep n-well (nwell.7), and A and
    # abar drop to it straight from the pocket.
    set top_mi1 [expr {-4.5 - 0.56}]
    set y_mi1 [expr {$top_mi1 - $w(MI1)}]
    set gate_offset [expr {0.28 + $l(MI1) / 2.0}]
    set x_mi1 [expr {$x_a + 0.345 - $gate_offset}]
    set y_abar_jog [expr {($pocket_bottom + $P) / 2.0}]
    set mi1 [input_pmos $leaf_name(MI1) $n(MI1) $w(MI1) $l(MI1) $first_of(MI1) $x_mi1 $y_mi1 \
        $x_a $y_a_via $x_abar $y_abar_via $y_abar_jog]
    set end_mi1 [dict get $mi1 x1]

    # Tie MI1's source and well to VDDL taps
    set tap_count 2
    set x_tap [expr {$x_mi1 - 0.30 - $tap_count * $P}]
    for {set i 0} {$i < $tap_count} {incr i} {
        place ntap_strip 0 [expr {$x_tap + $i * $P}] $y_mi1
    }
    strap $mi1 S $x_tap
    set bottom_mi1 [expr {$y_mi1 - 0.56}]
    rect nwell [expr {$x_tap - 0.18}] $bottom_mi1 [expr {$end_mi1 + 0.56}] [expr {$top_mi1 + 0.56}]

    # Place the body-bias resistor under MI1 as a serpentine of segments
    #
    # The first segment's head lies under the p-tap ring's lower left
    # corner, so that the pwell wire drops straight onto it and only the
    # body-bias net reaches the resistor.
    set x_pwell [expr {$ring_x0 + $P}]
    set y_pwell [expr {$ring_y0 + $P / 2.0}]
    set x_resistor [expr {$x_pwell - 0.75}]
    set length [expr {[dict get $segment l] - 0.16 + 2 * 2.16}]
    set y_top [expr {$bottom_mi1 - 0.80}]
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

    # Tie the first segment to the p-tap ring on pwell
    set y_head [expr {$y_top - 0.175}]
    set x_head_mcon [expr {$x_resistor + 0.30}]
    rect mcon [expr {$x_head_mcon - 0.085}] [expr {$y_head - 0.085}] \
        [expr {$x_head_mcon + 0.085}] [expr {$y_head + 0.085}]
    rect metal1 [expr {$x_head_mcon - 0.145}] [expr {$y_head - 0.13}] \
        [expr {$x_pwell + 0.16}] [expr {$y_head + 0.13}]
    via $x_pwell $y_head x
    via $x_pwell $y_pwell y
    wire2 $x_pwell $y_pwell $x_pwell $y_head

    # Bring the last segment out as VBB
    set last_top [expr {$y_top - 0.56 * ($segments - 1)}]
    set y_vbb [expr {$last_top - 0.175}]
    if {$segments % 2 == 0} {
        set x_vbb [expr {$x_resistor + 0.30}]
    } else {
        set x_vbb [expr {$x_resistor + $length - 0.30}]
    }
    rect mcon [expr {$x_vbb - 0.085}] [expr {$y_vbb - 0.085}] [expr {$x_vbb + 0.085}] [expr {$y_vbb + 0.085}]

    # Find the edges that the pins and straps reach
    #
    # They run from the cell's drawn bottom to the top of the n-tap ring. The
    # n-well above the ring would take them to the abstract's edge, where a
    # cell placed above could touch them.
    select top cell
    lassign [select bbox] - bottom
    set y0 [expr {$bottom / 200.0}]
    set y1 $height_dnw

    # Raise A and Y to metal4 pins
    #
    # Both pins run down to the bottom edge, where Y's wire passes no
    # switching node. Where A and Y stand too close for two pins side by
    # side, Y's runs up to the top instead.
    set y_label [expr {$rail_bottom - 1.00}]
    pin_pad A $x_a [expr {$y_label + 0.13}] $y0 1 input
    pin_pad Y $x_mo2_drain $y_output [output_edge $x_a $x_mo2_drain $y0 $y1] 2 output
    set keepouts [list [keepout $x_a] [keepout $x_mo2_drain]]

    # Run VBB's strap over the resistor's free end
    #
    # At the right end the strap stops at the contact's outer edge, so that
    # it stays inside the drawn cell, and its stack stands above the contact.
    # A wide MN1 brings A's pin over that end, so the stack may move left on
    # metal1 at its own height, as far as the metal1 there is free. At the
    # left end the stack stands left of the contact.
    if {$segments % 2 == 1} {
        rect metal1 [expr {$x_vbb - 0.30}] [expr {$y_vbb - 0.13}] [expr {$x_vbb + 0.30}] [expr {$y_vbb + 0.13}]
        rect metal1 [expr {$x_vbb - 0.16}] [expr {$y_vbb - 0.13}] [expr {$x_vbb + 0.16}] [expr {$y_vbb + 0.55}]
        set y_stack [expr {$y_vbb + 0.42}]
        set candidates {}
        foreach x [span_steps $x_vbb [expr {$x_vbb - 4.00}]] {
            if {$x < $x_vbb && ![vacant metal1,via1 [expr {$x - 0.30}] [expr {$y_stack - 0.27}] \
                [expr {$x_vbb - 0.44}] [expr {$y_stack + 0.27}]]} {
                break
            }
            lappend candidates $x
        }
        set reach [list 1.30 0.30]
    } else {
        rect metal1 [expr {$x_vbb - 0.66}] [expr {$y_vbb - 0.13}] [expr {$x_vbb + 0.30}] [expr {$y_vbb + 0.13}]
        set candidates [list [expr {$x_vbb - 0.50}]]
        set y_stack $y_vbb
        set reach [list 0.80 0.80]
    }
    set x_stack [preferred_site VBB $candidates $y_stack $keepouts [list $left_span] {*}$reach]
    if {$x_stack < $x_vbb} {
        rect metal1 [expr {$x_stack - 0.16}] [expr {$y_stack - 0.13}] [expr {$x_vbb + 0.16}] [expr {$y_stack + 0.13}]
    }
    set vbb_span [supply_strap VBB $x_stack $y_stack $y0 $y1 5 power {*}$reach]

    # Run VSS's strap from the rail
    #
    # Each strap keeps off the left net's metal3 track where it can, since
    # the track's coupling to metal4 adds to the falling edge's node.
    set rail_end [expr {$x_rail0 + $rail_units * $P}]
    set x_vss_strap [preferred_site VSS [span_steps [expr {$x_rail0 + 0.80}] [expr {$rail_end - 0.80}]] \
        $y_rail [concat $keepouts [list $vbb_span]] [list $left_span]]
    lappend keepouts [supply_strap VSS $x_vss_strap $y_rail $y0 $y1 6 ground]

    # Run VDDH's strap from the top of the n-tap ring
    set y_ring [expr {$height_dnw - $P / 2.0}]
    set x_vddh [preferred_site VDDH [span_steps $P [expr {$width_dnw - $P}]] \
        $y_ring [concat $keepouts [list $vbb_span]] [list $left_span]]
    lappend keepouts [supply_strap VDDH $x_vddh $y_ring $y0 $y1 4 power]

    # Run VDDL's strap from MI1's source strap
    #
    # Where no place on the strap clears the others, the strap is carried
    # on in metal1 past either end, the shorter way first, over metal1 that
    # is free.
    set y_source [band $mi1 S]
    set source_left [expr {$x_tap + 0.16}]
    set source_right [expr {[lindex [columns $mi1 S] end] + 0.115 - 0.16}]
    set candidates [span_steps $source_left $source_right]
    set band_bottom [expr {[band $mi1 S bottom] - 0.14}]
    set band_top [expr {[band $mi1 S top] + 0.14}]
    foreach x_right [span_steps [expr {$source_right + 0.05}] [expr {$source_right + 4.00}]] \
        x_left [span_steps [expr {$source_left - 0.05}] [expr {$source_left - 4.00}]] {
        if {[vacant metal1,via1 [expr {$source_right + 0.30}] $band_bottom [expr {$x_right + 0.30}] $band_top]} {
            lappend candidates $x_right
        }
        if {[vacant metal1,via1 [expr {$x_left - 0.30}] $band_bottom [expr {$x_tap - 0.14}] $band_top]} {
            lappend candidates $x_left
        }
    }
    set x_vddl [preferred_site VDDL $candidates $y_source [concat $keepouts [list $vbb_span]] [list $left_span]]
    rect metal1 [expr {min($x_vddl - 0.16, $x_tap)}] [band $mi1 S bottom] \
        [expr {max($x_vddl + 0.16, $source_right)}] [band $mi1 S top]
    supply_strap VDDL $x_vddl $y_source $y0 $y1 3 power

    # Label the p-well for the benches
    label_on pwell metal2 [expr {$x_pwell - 0.13}] $y_label [expr {$x_pwell + 0.13}] [expr {$y_label + 0.26}]

    # Save, with the leaves named without a path
    set path [save_cell $out $cell]
    lassign [select bbox] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    puts [format "tile: wrote %s.mag, %.2f x %.2f um, %.1f um2" $path $width $height [expr {$width * $height}]]
}

# Run, and exit non-zero on any error
::primitives::main tile ::tile::build targets/shifter.tcl build/shifter
