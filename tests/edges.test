# Slow input edges beyond the ramp bench's 1 us (design review, RV2)

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run a falling and a rising input edge of a set length on the sized cell
# The input starts high, falls over the edge, holds low for 2 us, rises
# over the edge and holds high for 2 us. The deck counts the output's
# crossings of VDDH/2 after each edge.
proc edges {name section temperature vddh vddl edge} {
    lassign [cell_deck edges_$name "slow input edges of $edge s at $section, $temperature C" $section $temperature] folder deck
    set fall [expr {2e-6}]
    set low [expr {$fall + $edge}]
    set rise [expr {$low + 2e-6}]
    set high [expr {$rise + $edge}]
    set end [expr {$high + 2e-6}]
    lappend deck "Vhigh VDDH 0 PWL(0 0 10n $vddh)" "Vlow VDDL 0 PWL(0 0 10n $vddl)" "Vbias VBB 0 PWL(0 0 10n {vbb})" \
        "Vin A 0 PWL(0 0 10n $vddl $fall $vddl $low 0 $rise 0 $high $vddl $end $vddl)" \
        ".options method=gear" ".control" "set num_threads=1" "tran 0.1n $end 0 1n" \
        "let n = length(time)" "let yhigh = v(y) gt $vddh/2" \
        "let ycross = abs(yhigh\[1,n-1\] - yhigh\[0,n-2\])" "let tc = time\[1,n-1\]" \
        "let falling = (tc gt $fall) * (tc le $rise)" "let rising = tc gt $rise" \
        "let crossings_fall = floor(mean(ycross*falling)*length(falling) + 0.5)" \
        "let crossings_rise = floor(mean(ycross*rising)*length(rising) + 0.5)" \
        {echo "crossings_fall = $&crossings_fall"} {echo "crossings_rise = $&crossings_rise"} ".endc" ".end"
    puts "  edges: $edge s edges at $section, $temperature C, VDDH $vddh V, VDDL $vddl V"
    set output [spice $folder $deck]
    set found {}
    foreach key {crossings_fall crossings_rise} {
        if {![regexp -line "^$key = (\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "the edges at $section, $temperature C printed no $key"
        }
        dict set found $key [expr {int($value)}]
        puts "    $key = $value"
    }
    return $found
}

test edges-1us "1 us edges at sf, 85 C, VDDH 1.62 V, VDDL 0.6 V cross the output once each, as the ramp bench finds" -body {
    set found [edges sf_1us sf 85 1.62 0.6 1e-6]
    list [dict get $found crossings_fall] [dict get $found crossings_rise]
} -result {1 1}

# The charge held between the limiter and the load lifts left past the
# output inverter's threshold when the latch flips, and MN1, still partly on
# at the input's threshold, pulls it back. This case stays in as a listed
# miss while the cell has no input hysteresis.
test edges-10us "10 us edges at sf, 85 C, VDDH 1.62 V, VDDL 0.6 V cross the output once each" -body {
    set found [edges sf_10us sf 85 1.62 0.6 10e-6]
    list [dict get $found crossings_fall] [dict get $found crossings_rise]
} -result {1 1}

# Run the convert bench at fs, 0 C, VDDH 1.98 V, VDDL 0.45 V with the
# input's high level and the body bias set apart from the bench's own
proc convert_at {name short vbb} {
    global root
    set folder [file normalize [scratch edges_$name]]
    set record [::drainshift::record::read [file join $root build shifter record.tcl]]
    ::drainshift::netlist::write [dict replace $record vbb $vbb] [file join $folder build shifter]
    set lines {}
    foreach line [split [::drainshift::check::bench convert $folder fs 0 {vdd 1.98 vddl 0.45 cload 20e-15}] \n] {
        if {[string match "Va A 0 *" $line] || [string match "+ *" $line]} {
            set line [string map [list "{vddl}" "{vddl - $short}"] $line]
        }
        lappend lines $line
    }
    puts "  edges: convert bench at fs, 0 C with A high $short V short of VDDL and VBB $vbb V"
    set output [spice $folder $lines]
    if {![regexp -line {^errors = (\S+)} $output -> errors]} {
        error "the convert bench printed no errors figure"
    }
    puts "    errors = $errors"
    return $errors
}

# The latch flips only near the top of the input's swing at fs, 0 C
# (design review, RV3), and conversion rests on the body bias (RV4).
test edges-input-short "the cell converts at fs, 0 C with the input's high level 10 mV short of VDDL" -body {
    convert_at input_short 0.01 0.4
} -result 0

test edges-body-low "the cell converts at fs, 0 C with VBB at 0.35 V" -body {
    convert_at body_low 0 0.35
} -result 0

cleanupTests
