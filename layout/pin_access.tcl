# Pin access and power-grid test of a LEF abstract in OpenROAD
#
# Run from the repository's root:
#   openroad -exit -no_init -threads 1 layout/pin_access.tcl
# DRAINSHIFT_LEF names the abstract, DRAINSHIFT_CELL its macro,
# DRAINSHIFT_PORTS the cell's ports in order and DRAINSHIFT_PINS_OUT the run
# folder. The script places one instance of the macro in a small floorplan
# on the kit's standard-cell site, takes every signal pin to a pin of the
# top level, feeds every supply and bias pin from a metal4 and metal5 grid,
# runs the detailed router's pin access and routes the signals globally.
# It prints one tagged line per pin and one for the routing, and ends in
# "pins: pass" or "pins: fail", or in "pins: error ...".

set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]

# Grid of the test floorplan
#
# The metal5 stripes carry the four nets in one set of 11.2 um every 14 um,
# so that each net's stripe crosses any strap of 14 um or more. The metal4
# stripes repeat every 28 um and leave most of metal4 to the signals. A
# ring round the core, 16 um in from the die's edge, joins every stripe
# that the macro cuts to the rest of its net.
set margin 25.0
set inset 16.0
set stripe_width 1.6
set stripe_spacing 1.6
set stripe_pitch 14.0

# Print a tagged line
proc say {text} {
    puts "pins: $text"
}

# Return an odb box in um, as x0 y0 x1 y1 moved by an origin in database units
proc box_um {box units dx dy} {
    set scale [expr {1.0 / $units}]
    return [list [expr {([$box xMin] + $dx) * $scale}] [expr {([$box yMin] + $dy) * $scale}] \
        [expr {([$box xMax] + $dx) * $scale}] [expr {([$box yMax] + $dy) * $scale}]]
}

# Tell whether two boxes in um overlap with some area
proc overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

set failed [catch {
    set lef $::env(DRAINSHIFT_LEF)
    set cell $::env(DRAINSHIFT_CELL)
    set ports $::env(DRAINSHIFT_PORTS)
    set out $::env(DRAINSHIFT_PINS_OUT)
    if {![file readable $lef]} {
        error "there is no LEF $lef"
    }
    file mkdir $out

    # Read the kit's technology and cells, then the abstract
    read_lef [file join $kit techlef sky130_fd_sc_hd__nom.tlef]
    read_lef [file join $kit lef sky130_fd_sc_hd.lef]
    read_lef $lef
    set db [ord::get_db]
    set master [$db findMaster $cell]
    if {$master eq "NULL"} {
        error "$lef holds no macro $cell"
    }

    # Sort the macro's pins into signals and supplies
    #
    # drainshift pins has already held the LEF's pins to the cell's ports.
    set signals {}
    set powers {}
    set grounds {}
    foreach mterm [$master getMTerms] {
        set name [$mterm getName]
        switch -- [$mterm getSigType] {
            POWER { lappend powers $name }
            GROUND { lappend grounds $name }
            default { lappend signals $name [string tolower [$mterm getIoType]] }
        }
    }
    if {![llength $powers] || [llength $grounds] != 1} {
        error "the LEF of $cell has [llength $powers] power pins and [llength $grounds] ground pins, where the grid needs at least one and exactly one"
    }

    # Write a top level that takes each signal to a pin of its own
    set verilog [file join $out top.v]
    set channel [open $verilog w]
    puts $channel "module top ([join [dict keys $signals] {, }]);"
    dict for {name direction} $signals {
        puts $channel "    $direction $name;"
    }
    foreach name [concat $powers $grounds] {
        puts $channel "    wire $name;"
    }
    set connections [lmap port $ports {format ".%s(%s)" $port $port}]
    puts $channel "    $cell u0 ([join $connections {, }]);"
    puts $channel "endmodule"
    close $channel

    # Floor-plan the instance with a margin on every side
    read_verilog $verilog
    link_design top
    set units [$db getDbuPerMicron]
    set width [expr {[$master getWidth] / double($units)}]
    set height [expr {[$master getHeight] / double($units)}]
    set die_x [expr {$width + 2 * $margin}]
    set die_y [expr {$height + 2 * $margin}]
    initialize_floorplan -die_area [list 0 0 $die_x $die_y] \
        -core_area [list $inset $inset [expr {$die_x - $inset}] [expr {$die_y - $inset}]] -site unithd
    make_tracks
    place_inst -name u0 -location [list $margin $margin] -status FIRM
    place_pins -hor_layers met3 -ver_layers met2
    set block [ord::get_db_block]
    set inst [$block findInst u0]

    # Keep both of the instance's offsets
    #
    # Pin shapes are given from the LEF's origin and access points from the
    # macro's lower left corner, so each takes its own offset into the die.
    lassign [$inst getOrigin] origin_x origin_y
    lassign [$inst getLocation] corner_x corner_y

    # Tie each supply and bias pin to its net
    foreach name $powers {
        add_global_connection -net $name -pin_pattern "^${name}\$" -power
    }
    foreach name $grounds {
        add_global_connection -net $name -pin_pattern "^${name}\$" -ground
    }
    global_connect

    # Run pin access and count each signal pin's access points
    set missing 0
    set stopped [catch {pin_access} message]
    if {$stopped} {
        say "no access: $message"
        incr missing
    }
    set points {}
    foreach point [$block getAccessPoints] {
        set mpin [$point getMPin]
        if {$mpin eq "NULL"} continue
        dict lappend points [[$mpin getMTerm] getName] $point
    }
    dict for {name direction} $signals {
        if {![dict exists $points $name]} {
            if {$stopped} {
                say "no access u0/$name: pin access stopped before it kept an access point"
            } else {
                say "no access u0/$name: pin access found no access point"
            }
            incr missing
            continue
        }
        set list [dict get $points $name]
        set first [lindex $list 0]
        lassign [$first getPoint] x y
        set kinds {}
        foreach direction {UP DOWN NORTH SOUTH EAST WEST} {
            if {[$first hasAccess $direction]} {
                lappend kinds [string tolower $direction]
            }
        }
        say [format "access u0/%s: %d access points on %s, the first at (%.3f, %.3f) um, reached %s" \
            $name [llength $list] [[$first getLayer] getName] \
            [expr {($x + $corner_x) / double($units)}] [expr {($y + $corner_y) / double($units)}] \
            [join $kinds {, }]]
    }

    # Build the grid of the supplies
    set_voltage_domain -name CORE -power [lindex $powers 0] -ground [lindex $grounds 0] \
        -secondary_power [lrange $powers 1 end]
    set nets [concat $powers $grounds]
    define_pdn_grid -name chip -voltage_domains CORE -pins met5
    add_pdn_ring -grid chip -layers {met4 met5} -widths $stripe_width -spacings $stripe_spacing \
        -core_offsets 1 -nets $nets
    add_pdn_stripe -grid chip -layer met4 -width $stripe_width -spacing $stripe_spacing \
        -pitch [expr {2 * $stripe_pitch}] -offset 2 -nets $nets -extend_to_core_ring
    add_pdn_stripe -grid chip -layer met5 -width $stripe_width -spacing $stripe_spacing \
        -pitch $stripe_pitch -offset 2 -nets $nets -extend_to_core_ring
    add_pdn_connect -grid chip -layers {met4 met5}
    define_pdn_grid -name macro -voltage_domains CORE -macro -instances u0 -halo {2 2 2 2} \
        -grid_over_boundary
    add_pdn_connect -grid macro -layers {met4 met5}
    set unconnected 0
    if {[catch {pdngen} message]} {
        say "unconnected: the power-grid generator stopped, $message"
        incr unconnected
    }

    # Count the grid's vias that land on each supply pin
    #
    # check_power_grid judges the grid's own shapes and standard-cell
    # terminals, and says nothing of a macro's pin that no via reaches,
    # so the vias are read from the database.
    foreach name $nets {
        set net [$block findNet $name]
        set shapes {}
        foreach mpin [[$master findMTerm $name] getMPins] {
            foreach box [$mpin getGeometry] {
                lappend shapes [[$box getTechLayer] getName] [box_um $box $units $origin_x $origin_y]
            }
        }
        set count 0
        set layers {}
        foreach swire [$net getSWires] {
            foreach sbox [$swire getWires] {
                if {![$sbox isVia]} continue
                set via [$sbox getBlockVia]
                if {$via eq "NULL"} {
                    set via [$sbox getTechVia]
                }
                set bottom [[$via getBottomLayer] getName]
                set area [box_um $sbox $units 0 0]
                foreach {layer shape} $shapes {
                    if {$layer eq $bottom && [overlap $area $shape]} {
                        incr count
                        dict set layers $layer 1
                        break
                    }
                }
            }
        }
        if {$count} {
            say [format "grid u0/%s: its pin on %s takes %d via%s from the metal5 stripes" $name \
                [join [dict keys $layers] {, }] $count [expr {$count == 1 ? "" : "s"}]]
        } else {
            say "unconnected u0/$name: no via of the grid lands on its pin"
            incr unconnected
        }
        if {[catch {check_power_grid -net $name} message]} {
            say "unconnected u0/$name: check_power_grid failed, $message"
            incr unconnected
        }
    }

    # Route every signal globally from its top-level pin to the macro
    #
    # The signals stay below metal5, which the grid's stripes fill, as on a
    # chip whose power grid takes metal5. Global routing models the
    # abstract's obstructions by layer, so a pin that only a via reaches
    # from above can overflow here after pin access has passed.
    set_routing_layers -signal met1-met4
    if {[catch {global_route} message]} {
        say "no route: global routing stopped, $message"
        incr missing
    } else {
        say "routed: global routing took every signal pin to its top-level pin without overflow"
    }
    write_db [file join $out pins.odb]

    say [expr {$missing || $unconnected ? "fail" : "pass"}]
} message]
if {$failed} {
    say "error $message"
}
