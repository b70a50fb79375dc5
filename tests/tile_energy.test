# Tile energy bench against a hand calculation from the extracted node capacitances

source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build characterise tables]
set bit_record [::drainshift::record::read [file join $root build shifter record.tcl]]
set tile_record [::drainshift::record::read [file join $root build shifter8 record.tcl]]

# Point of the comparison, the energy row's tt corner at 27 C
set vddh 1.8
set vddl 0.6

# Band of simulated over hand-calculated energy
# The hand calculation leaves out the pull-downs' fight, the output
# inverter's crowbar and the leakage, which only add to the bench's figure,
# so the band starts at 1. Its top, 1.6, stays clear of a factor of 2.
set band {1.0 1.6}

# Return the hand-calculated energy of one input rise and fall per bit in J
# Each bit's left, right and Y charge once from VDDH, abar once from VDDL,
# and the limiters recharge the two source nodes from half of VDDH. Each
# node holds the sizer's device estimate plus the extracted wiring of that
# bit's net, whose coupling capacitors count in full.
proc hand_energy {estimate wiring bits vddh vddl} {
    set total 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set nets [dict create left xbit${bit}_left right xbit${bit}_right Y Y$bit \
            abar xbit${bit}_abar left_source xbit${bit}_left_source right_source xbit${bit}_right_source]
        dict for {node net} $nets {
            if {![dict exists $wiring $net]} {
                error "the extraction puts no capacitor on $net"
            }
            set capacitance [expr {[dict get $estimate $node] + [dict get $wiring $net]}]
            switch -- $node {
                abar {set energy [expr {$capacitance * $vddl * $vddl}]}
                left_source - right_source {set energy [expr {$capacitance * $vddh * $vddh / 2}]}
                default {set energy [expr {$capacitance * $vddh * $vddh}]}
            }
            set total [expr {$total + $energy}]
        }
    }
    return [expr {$total / $bits}]
}

# Extract the tile, run its energy bench and calculate its energy by hand, once
proc tile_energy {} {
    global root tile_record bit_record tables energy_cache vddh vddl
    if {[info exists energy_cache]} {
        return $energy_cache
    }
    set folder [file normalize [scratch tile_energy]]
    puts "  extracting shifter8 with signoff/shifter8.toml"
    set extracted [::drainshift::capacitance::extract $root shifter8 signoff/shifter8.toml [file join $folder extracted]]
    ::drainshift::check::cell $tile_record $folder $extracted
    set run [::drainshift::characterise::Deck [file join $folder energy] \
        [::drainshift::check::bench shifter8/energy $folder tt 27 [list vdd $vddh vddl $vddl cload 20e-15] shifter8]]
    puts "  energy bench of the tile at tt, 27 C, VDDH $vddh V, VDDL $vddl V"
    ::drainshift::runs::parallel [list $run] 1 "  energy"
    set simulated [dict get [::drainshift::check::figures $run pair_fj] pair_fj]
    set hand [expr {[hand_energy [::drainshift::capacitance::estimate $bit_record $tables] \
        [::drainshift::capacitance::wiring $extracted] 8 $vddh $vddl] * 1e15}]
    set energy_cache [list $simulated $hand]
    return $energy_cache
}

test tile-energy-hand "the tile's energy per bit lies within 1.0 to 1.6 of the hand calculation from its extracted nodes" -body {
    lassign [tile_energy] simulated hand
    set ratio [expr {$simulated / $hand}]
    puts [format "    bench %.1f fJ per bit, hand calculation %.1f fJ, ratio %.3f" $simulated $hand $ratio]
    lassign $band low high
    expr {$ratio >= $low && $ratio <= $high}
} -result 1

# A bench that divided by four or sixteen instead of eight would read twice
# or half the figure, and the band must refuse both.
test tile-energy-factor-two "twice and half the bench's figure both leave the band" -body {
    lassign [tile_energy] simulated hand
    lassign $band low high
    lmap factor {2.0 0.5 8.0 0.125} {
        set ratio [expr {$simulated * $factor / $hand}]
        expr {$ratio >= $low && $ratio <= $high}
    }
} -result {0 0 0 0}

test tile-energy-hand-missing-net "an extraction without one bit's net fails, naming it" -body {
    set wiring [dict create]
    foreach net {left right abar left_source right_source} {
        dict set wiring xbit0_$net 1e-15
    }
    dict set wiring Y0 1e-15
    hand_energy [::drainshift::capacitance::estimate $bit_record $tables] $wiring 2 $vddh $vddl
} -returnCodes error -result {the extraction puts no capacitor on xbit1_left}

# Two bits of unequal wiring give the mean of their energies.
test tile-energy-hand-two-bits "the hand calculation divides the bits' sum by their count" -body {
    set estimate [dict create left 0 right 0 Y 0 abar 0 left_source 0 right_source 0]
    set wiring [dict create]
    foreach bit {0 1} farads {1e-15 3e-15} {
        foreach net {left right abar left_source right_source} {
            dict set wiring xbit${bit}_$net 0
        }
        dict set wiring Y$bit $farads
    }
    format %.3f [expr {[hand_energy $estimate $wiring 2 2.0 0.5] * 1e15}]
} -result 8.000

cleanupTests
