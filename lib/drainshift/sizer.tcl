# Sizer: conversion, delay, limiter, output stage, body-bias resistor and energy

namespace eval ::drainshift::sizer {
    # Widest pull-down that the search tries, in fingers
    variable search_limit 64

    # Halvings of every bisection, and steps of the sums that time abar and Y
    variable halvings 32
    variable abar_steps 20
    variable output_steps 40

    # Tables already read, by path
    variable cache {}

    # Limiter options: parallel fingers of the drawn limiter, weakest first
    variable limiter_limit 4

    # Share of the delay limit that the output inverter and the input
    # inverter may each take. The input's is larger, because every finger of
    # MI1 adds leakage that MI2 must hold down at fs, 85 C (DR15).
    variable output_share 0.1
    variable input_share 0.15

    # Input edge of the benches, 0 to VDDL, in s
    variable input_edge 1e-9

    # Most output fingers that the search tries
    variable output_limit 8

    # Input NMOS: most fingers tried, and the body-bias step below the
    # p-well's level at 85 C, where the p-well sags through RBB
    variable input_limit 16
    variable hot_body 0.3
    variable hot_temperature 85

    # Passes of the input stage's sizing, since MI1 and MI2 each set the
    # other's need
    variable input_passes 4

    # RBB: most segments tried, and the share of the energy limit that the
    # body-bias leakage over one window may take at tt 85 C
    variable segment_limit 16
    variable body_share 0.025

    # Delay check: simulated over predicted delay must lie in the wide band
    # at every corner. The rising edge at the sizing corner, which is the
    # pull-down's own fight with its stack, must lie in the narrow band,
    # where a factor of 2 would show.
    variable delay_band {0.4 2.0}
    variable sizing_band {0.75 1.33}
    variable sizing_point {fs 0 1.98}
    variable sizing_edge tplh

    # Pull-down fingers of the plain limiter's grid, whose lengths are the
    # characterisation's limiter lengths
    variable grid_fingers {8 10 12 14 16}
}

# Return one finger's table at one corner
proc ::drainshift::sizer::finger_table {folder section temperature kind w l} {
    variable cache
    set finger [list $kind [::drainshift::netlist::Size $w] [::drainshift::netlist::Size $l]]
    set path [::drainshift::characterise::table_path $folder $section $temperature $finger]
    if {![file exists $path]} {
        error "no table $path; run drainshift characterise first"
    }
    if {![dict exists $cache $path]} {
        dict set cache $path [::drainshift::model::table $path]
    }
    return [dict get $cache $path]
}

# Read the tables of a record's fingers at one corner, keyed by device name
proc ::drainshift::sizer::tables {record folder section temperature} {
    set result {}
    dict for {name device} [dict get $record devices] {
        dict set result $name [finger_table $folder $section $temperature \
            {*}[::drainshift::characterise::finger $device]]
    }
    return $result
}

# Return the load stack's current with the limited node at a voltage
# The limiter (gate at VSS, source on VDDH) and the load (gate at a given
# voltage, source on the series node) carry one current. The series node
# is found by halving, since the limiter's current rises and the load's
# falls as it moves down from VDDH. Body effect in the load is left out,
# which overstates its current and errs towards a wider pull-down.
proc ::drainshift::sizer::stack {limiter limiter_fingers load load_fingers vddh node {gate 0}} {
    variable halvings
    if {$node >= $vddh || $node < 0} {
        error "the limited node must lie between 0 V and VDDH, not $node V"
    }
    set low 0.0
    set high [expr {$vddh - $node}]
    for {set step 0} {$step < $halvings} {incr step} {
        set drop [expr {($low + $high) / 2.0}]
        set through_limiter [expr {$limiter_fingers * [::drainshift::model::table_current $limiter $vddh $drop 0]}]
        set vsg [expr {max(0.0, $vddh - $drop - $gate)}]
        set through_load [expr {$load_fingers * [::drainshift::model::table_current $load $vsg [expr {$vddh - $drop - $node}] 0]}]
        if {$through_limiter > $through_load} {
            set high $drop
        } else {
            set low $drop
        }
    }
    return [list [expr {($through_limiter + $through_load) / 2.0}] $drop]
}

# Read the bit length of the convert bench, in s
proc ::drainshift::sizer::bit {path} {
    set text [Text $path "convert bench"]
    if {![regexp -line {^let tbit = (\d+(?:\.\d+)?)n\s*$} $text -> value]} {
        error "$path sets no bit length (let tbit = ...n)"
    }
    return [expr {$value * 1e-9}]
}

# Gather one corner's tables, finger counts and capacitances
proc ::drainshift::sizer::context {record folder section temperature vddl vddh} {
    set tables [tables $record $folder $section $temperature]
    set vbs [dict get $record vbb]
    set fingers {}
    set series {}
    set drain {}
    set gate {}
    dict for {name device} [dict get $record devices] {
        dict set fingers $name [dict get $device fingers]
        dict set series $name [dict get $device series]
        set body [expr {[dict get $device kind] in $::drainshift::characterise::biased ? $vbs : 0}]
        set table [dict get $tables $name]
        dict set drain $name [::drainshift::model::drain_capacitance $table $body]
        dict set gate $name [::drainshift::model::gate_capacitance $table $body]
    }
    return [dict create section $section temperature $temperature vddl $vddl vddh $vddh vbb $vbs \
        tables $tables fingers $fingers series $series drain $drain gate $gate cload [dict get $record load]]
}

# Return a node's capacitance from the drains and gates on it
# Wiring is left out, so extracted delays come out longer than predicted.
proc ::drainshift::sizer::node {context node} {
    set drains {
        left {MN1 MP1} right {MN2 MP2} abar {MI1 MI2} y {MO1 MO2}
    }
    set gates {
        left {MP2 MO1 MO2} right {MP1} abar {MN2} y {}
    }
    dict with context {}
    set total [expr {$node eq "y" ? $cload : 0.0}]
    foreach name [dict get $drains $node] {
        set total [expr {$total + [dict get $fingers $name] * [dict get $drain $name]}]
    }
    foreach name [dict get $gates $node] {
        set total [expr {$total + [dict get $fingers $name] * [dict get $gate $name]}]
    }
    return $total
}

# Return the capacitance of a side's source node, between its load and limiter
# The limiter's gate sits at VSS, so its channel stays inverted and holds
# about twice the table's gate capacitance, which is the mean of the gate
# off and at 1 V. While the load conducts, the node moves with the limited
# node, and over a pull-down's fight of a few ns it draws on half of the
# channel of the stage next to it. When the load turns on, the node shares
# its charge with the limited node within a ns or two, too fast for the
# channel behind it, so only about a quarter of that stage follows.
proc ::drainshift::sizer::source_node {context side {share 0}} {
    lassign [dict get {left {MP3 MP1} right {MP4 MP2}} $side] limiter load
    dict with context {}
    set channel [expr {[dict get $gate $limiter] / [dict get $series $limiter]}]
    if {$share} {
        set channel [expr {$channel / 2.0}]
    }
    return [expr {[dict get $fingers $load] * [dict get $drain $load] \
        + [dict get $fingers $limiter] * ([dict get $drain $limiter] + $channel)}]
}

# Return the time from the input's fall to right's fall through half of VDDH
# MN2 works in weak inversion, so it overcomes its stack only near the top
# of abar's swing, and it pulls right down while abar still rises. The time
# is the least, over the levels of abar above the one at which MN2 first
# sinks the stack's current, of the time for MI1 to lift abar to that level
# plus the time for MN2 at that level to pull right through half of VDDH.
# MI1's current falls as abar nears VDDL, so abar's time is summed over
# steps. Returns the two times, and abar's level in the middle and at the
# top of the step at which MN2 takes over.
proc ::drainshift::sizer::fall_right {context} {
    variable abar_steps
    dict with context {}
    set mid [expr {$vddh / 2.0}]
    set stack [side $context right $mid 0]
    set abar [node $context abar]
    set right [expr {[node $context right] + [source_node $context right]}]
    set width [expr {$vddl / $abar_steps}]
    set charged 0.0
    set best Inf
    for {set index 0} {$index < $abar_steps} {incr index} {
        set level [expr {($index + 0.5) * $width}]
        set current [through $context MI1 $vddl [expr {$vddl - $level}]]
        if {$current <= 0} {
            break
        }
        set charged [expr {$charged + $abar * $width / $current}]
        set top [expr {($index + 1) * $width}]
        set pull [expr {[through $context MN2 $top $mid $vbb] - $stack}]
        if {$pull > 0} {
            set total [expr {$charged + [swing $vddh $right $pull]}]
            if {$total < $best} {
                set best $total
                set split [list $charged [expr {$total - $charged}] $level $top]
            }
        }
    }
    if {$best eq "Inf"} {
        return [list Inf Inf $vddl $vddl]
    }
    return $split
}

# Return the output inverter's current out of Y with left at a level and Y
# at half of VDDH: MO2's current less MO1's
proc ::drainshift::sizer::output_current {context level} {
    set vddh [dict get $context vddh]
    set mid [expr {$vddh / 2.0}]
    return [expr {[through $context MO2 $level $mid] - [through $context MO1 [expr {$vddh - $level}] $mid]}]
}

# Return the output inverter's switching level, where its current is none
proc ::drainshift::sizer::switching {context} {
    variable halvings
    set low 0.0
    set high [dict get $context vddh]
    for {set step 0} {$step < $halvings} {incr step} {
        set level [expr {($low + $high) / 2.0}]
        if {[output_current $context $level] > 0} {
            set high $level
        } else {
            set low $level
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Return the times from right's midpoint to left's switching level, and on
# to Y's midpoint
# MP1 turns on while right falls on from half of VDDH to VSS, and over that
# time left shares the source node's charge, rising to a plateau. The
# limiter then lifts left and its source node from the plateau, and the
# output inverter pulls Y down with its current at left's level, summed
# over steps of left. Below the switching level that current is none, so
# at VDDH 1.62 V, where the plateau lies near the switching level, the
# limiter paces the output's fall.
proc ::drainshift::sizer::fall_left {context} {
    variable output_steps
    dict with context {}
    set mid [expr {$vddh / 2.0}]
    set quarter [expr {$vddh / 4.0}]

    # Time right's fall on to VSS, with MP2 turning off as left rises
    set rest [swing $vddh [node $context right] \
        [expr {[through $context MN2 $vddl $quarter $vbb] - [side $context right $quarter 0]}]]

    # Share the source node's charge with left
    set own [node $context left]
    set shared [source_node $context left 1]
    set plateau [expr {$vddh * $shared / ($shared + $own)}]
    set level [switching $context]

    # Sum Y's discharge while the limiter lifts left from the plateau
    set load [expr {$own + [source_node $context left]}]
    set need [expr {[node $context y] * $mid}]
    set width [expr {($vddh - $plateau) / $output_steps}]
    set time 0.0
    set charge 0.0
    set climb [expr {$plateau >= $level ? 0.0 : "Inf"}]
    set fall Inf
    for {set index 0} {$index < $output_steps} {incr index} {
        set bottom [expr {$plateau + $index * $width}]
        set lift [side $context left [expr {$bottom + $width / 2.0}] 0]
        if {$lift <= 0} {
            break
        }
        set step [expr {$load * $width / $lift}]
        if {$climb eq "Inf" && $bottom + $width >= $level} {
            set climb [expr {$time + $step * ($level - $bottom) / $width}]
        }
        set out [expr {max(0.0, [output_current $context [expr {$bottom + $width / 2.0}]])}]
        if {$out > 0 && $charge + $out * $step >= $need} {
            set fall [expr {$time + ($need - $charge) / $out}]
            break
        }
        set charge [expr {$charge + $out * $step}]
        set time [expr {$time + $step}]
    }

    # Split the time at left's switching level
    # Y's own fall, which MO2 sets, starts at the plateau or at the
    # switching level, whichever is higher. Above the switching level Y's
    # share also holds the rest of the charge sharing, which right sets.
    if {$fall eq "Inf"} {
        return [dict create left_rise Inf y_fall Inf y_own Inf rest $rest plateau $plateau switching $level]
    }
    if {$plateau >= $level} {
        set left [expr {$rest * $level / $plateau}]
        set discharge $fall
        set output [expr {$rest - $left + $discharge}]
    } else {
        set left [expr {$rest + $climb}]
        set discharge [expr {$fall - $climb}]
        set output $discharge
    }
    return [dict create left_rise $left y_fall $output y_own $discharge rest $rest plateau $plateau switching $level]
}

# Return the current of a device's fingers from its table
proc ::drainshift::sizer::through {context name vgs vds {vbs 0}} {
    set table [dict get $context tables $name]
    return [expr {[dict get $context fingers $name] * [::drainshift::model::table_current $table $vgs $vds $vbs]}]
}

# Return a side's load stack current: left is MP3 and MP1, right MP4 and MP2
proc ::drainshift::sizer::side {context side node gate} {
    lassign [dict get {left {MP3 MP1} right {MP4 MP2}} $side] limiter load
    set tables [dict get $context tables]
    set fingers [dict get $context fingers]
    lassign [stack [dict get $tables $limiter] [dict get $fingers $limiter] \
        [dict get $tables $load] [dict get $fingers $load] [dict get $context vddh] $node $gate] current
    return $current
}

# Return the time for a node to swing half its rail: td = V x C / (2 x ID)
proc ::drainshift::sizer::swing {rail capacitance current} {
    if {$current <= 0} {
        return Inf
    }
    return [expr {$rail * $capacitance / (2.0 * $current)}]
}

# Analyse conversion at one corner for the record's devices
# The latch trips once the pulled-down node falls far enough that the
# opposite load, gated by that node, pulls the opposite node through half
# of VDDH within half a bit (design review, DR1). The constant-current
# threshold of the load gives the first estimate of that level.
proc ::drainshift::sizer::conversion {record folder fits section temperature vddl vddh bit} {
    set context [context $record $folder $section $temperature $vddl $vddh]
    set tables [dict get $context tables]
    set vds $::drainshift::characterise::threshold_vds
    set threshold [::drainshift::model::threshold [dict get $tables MP1] $vds 0]

    # Fit the pull-down's drive near VDDL on the grid VDS nearest VDDH/2
    set pulldown [dict get $tables MN1]
    set step [lindex $::drainshift::characterise::vds_sweep 2]
    set grid [expr {round($vddh / 2.0 / $step) * $step}]
    set curve [::drainshift::model::curve $pulldown $grid [dict get $context vbb]]
    set window [dict get $::drainshift::report::drive_point window]
    set fit [::drainshift::model::power_fit $curve [expr {$vddl - $window}] [expr {$vddl + $window}]]

    set device [dict get $record devices MN1]
    return [dict merge $context [dict create threshold $threshold fit $fit bit $bit \
        w [dict get $device w] l [dict get $device l] \
        coefficient [dict get $fits [dict get $device kind] coefficient]]]
}

# Return a number of pull-down fingers' current at a node voltage, k sigma down
proc ::drainshift::sizer::drive {analysis count k node} {
    dict with analysis {}
    set sigma [expr {$coefficient / sqrt($count * $w * $l)}]
    set factor [expr {$k > 0 ? [::drainshift::model::fit_factor $fit $vddl [expr {$k * $sigma}]] : 1.0}]
    set unit [::drainshift::model::table_current [dict get $tables MN1] $vddl $node $vbb]
    return [expr {$count * $unit * $factor}]
}

# Return the opposite node's flip time with the pulled-down node at a level
proc ::drainshift::sizer::flip {analysis count level} {
    dict set analysis fingers MN2 $count
    set vddh [dict get $analysis vddh]
    set current [side $analysis right [expr {$vddh / 2.0}] $level]
    return [swing $vddh [node $analysis right] $current]
}

# Return the highest level of the pulled-down node that flips the latch in time
proc ::drainshift::sizer::trip {analysis count} {
    variable halvings
    dict with analysis {}
    set half [expr {$bit / 2.0}]
    if {[flip $analysis $count 0] > $half} {
        error [format "the opposite load cannot flip its node within half a bit at %s, %s C, VDDH %s V, even with its gate at 0 V" \
            $section $temperature $vddh]
    }
    set low 0.0
    set high [expr {$vddh - 0.001}]
    for {set step 0} {$step < $halvings} {incr step} {
        set level [expr {($low + $high) / 2.0}]
        if {[flip $analysis $count $level] <= $half} {
            set low $level
        } else {
            set high $level
        }
    }
    return $low
}

# Judge a pull-down of some fingers: returns pass, trip level, drive and fight
proc ::drainshift::sizer::judge {analysis count k} {
    set level [trip $analysis $count]
    set fight [side $analysis left $level 0]
    set current [drive $analysis $count $k $level]
    return [list [expr {$current >= $fight}] $level $current $fight]
}

# Return the fewest fingers whose current, k sigma down, flips the latch in time
# More fingers only help, so the count is found by halving between one
# finger and the search's limit, once the limit is known to pass.
proc ::drainshift::sizer::fingers {analysis k {limit ""}} {
    variable search_limit
    if {$limit eq ""} {
        set limit $search_limit
    }
    if {![lindex [judge $analysis $limit $k] 0]} {
        dict with analysis {}
        error [format "no pull-down of up to %d fingers converts at %s, %s C, VDDL %s V, VDDH %s V, VBB %s V with k = %s" \
            $limit $section $temperature $vddl $vddh $vbb $k]
    }
    set failing 0
    set passing $limit
    while {$passing - $failing > 1} {
        set count [expr {($failing + $passing) / 2}]
        if {[lindex [judge $analysis $count $k] 0]} {
            set passing $count
        } else {
            set failing $count
        }
    }
    return $passing
}

# Read the specification's delay rows: the smaller limit in s and their VDDL
proc ::drainshift::sizer::delay_row {path} {
    set text [Limits $path]
    set limits {}
    set supplies {}
    foreach block [Blocks $text spec] {
        if {[regexp {name\s*=\s*"(delay_rise|delay_fall)"} $block -> name]} {
            if {![regexp -line {^max\s*=\s*(\S+)} $block -> value] || ![string is double -strict $value]} {
                error "the row $name in $path has no readable max"
            }
            lappend limits [expr {$value * 1e-9}]
            if {![regexp {vddl\s*=\s*([0-9.]+)\s*\}} $block -> vddl]} {
                error "the row $name in $path holds no single vddl"
            }
            lappend supplies $vddl
        }
    }
    if {[llength $limits] != 2} {
        error "$path holds [llength $limits] of the rows delay_rise and delay_fall, not both"
    }
    if {[lindex $supplies 0] != [lindex $supplies 1]} {
        error "the delay rows of $path are held at different VDDL"
    }
    return [list [tcl::mathfunc::min {*}$limits] [lindex $supplies 0]]
}

# Read the energy row's limit, in J
proc ::drainshift::sizer::energy_limit {path} {
    foreach block [Blocks [Limits $path] spec] {
        if {[regexp {name\s*=\s*"energy"} $block]} {
            if {![regexp -line {^max\s*=\s*(\S+)} $block -> value] || ![string is double -strict $value]} {
                error "the row energy in $path has no readable max"
            }
            return [expr {$value * 1e-15}]
        }
    }
    error "$path holds no energy row"
}

# Read the specification's corners: name, section, temperature and VDDH
proc ::drainshift::sizer::corners {path} {
    set corners {}
    foreach block [Blocks [Limits $path] corner] {
        if {![regexp {name\s*=\s*"(\w+)"} $block -> name] ||
            ![regexp {process\s*=\s*"(\w+)"} $block -> section] ||
            ![regexp -line {^temp\s*=\s*(-?\d+)} $block -> temperature] ||
            ![regexp -line {^vdd\s*=\s*([0-9.]+)} $block -> vdd]} {
            error "a corner of $path lacks its name, process, temp or vdd"
        }
        lappend corners [list $name $section $temperature $vdd]
    }
    if {![llength $corners]} {
        error "$path holds no corner"
    }
    return $corners
}

proc ::drainshift::sizer::Limits {path} {
    return [Text $path "limits file"]
}

# Read a whole file, naming what it is when it is missing
proc ::drainshift::sizer::Text {path what} {
    if {![file exists $path]} {
        error "the $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Split a limits file into its [[kind]] blocks
proc ::drainshift::sizer::Blocks {text kind} {
    set blocks {}
    foreach block [lrange [split [string map [list {[[} \x00 {]]} \x01] $text] \x00] 1 end] {
        if {[string match "$kind\x01*" $block]} {
            lappend blocks [string range $block [string length $kind]+1 end]
        }
    }
    return $blocks
}

# Fail when a drive falls short of what its own capacitance needs
proc ::drainshift::sizer::ratio {drive need where} {
    set ratio [expr {$drive / $need}]
    if {$ratio < 1} {
        error [format "the pull-down drives %.1f nA/um %s, below the %.1f nA/um that its own drain capacitance needs for the delay limit (ratio %.3f), so no width converts and meets it" \
            [expr {$drive * 1e9}] $where [expr {$need * 1e9}] $ratio]
    }
    return $ratio
}

# Check the width-independent drive ratio at every section (design review, DR5)
# Drive and drain capacitance both grow with width, so a pull-down whose
# own capacitance outruns its drive cannot be mended by widening it.
proc ::drainshift::sizer::feasibility {record folder limit} {
    set temperature 0
    lassign [dict get $record vddl] vddl
    set vddh [lindex [dict get $record vddh] 1]
    set vbb [dict get $record vbb]
    set w [dict get $record devices MN1 w]
    set ratios {}
    foreach section $::drainshift::characterise::sections {
        set table [dict get [tables $record $folder $section $temperature] MN1]
        set drive [expr {[::drainshift::model::table_current $table $vddl [expr {$vddh / 2.0}] $vbb] / $w}]
        set need [expr {[::drainshift::model::drain_capacitance $table $vbb] / $w * $vddh / (2.0 * $limit)}]
        dict set ratios $section [list $drive $need]
    }

    # Judge the section with the least ratio
    set values {}
    dict for {section pair} $ratios {
        dict set values $section [expr {[lindex $pair 0] / [lindex $pair 1]}]
    }
    lassign [::drainshift::model::extremes $values] worst
    lassign [dict get $ratios $worst] drive need
    set where "at $worst, $temperature C, VDDL $vddl V, VDDH $vddh V, VBB $vbb V"
    return [list [ratio $drive $need $where] $worst $drive $need]
}

# Size the pull-down at every section and pick the widest need
# Returns the analyses, the fingers needed with margin in each section,
# the section that needs most, and the failure width without margin at ss.
proc ::drainshift::sizer::pulldown {record folder fits limit bit} {
    set feasibility [feasibility $record $folder $limit]
    set temperature 0
    lassign [dict get $record vddl] vddl
    set vddh [lindex [dict get $record vddh] 1]
    set k $::drainshift::model::k
    set analyses {}
    set needs {}
    foreach section $::drainshift::characterise::sections {
        set analysis [conversion $record $folder $fits $section $temperature $vddl $vddh $bit]
        dict set analyses $section $analysis
        dict set needs $section [fingers $analysis $k]
    }
    lassign [::drainshift::model::extremes $needs] least worst

    # The planted fault's width: the widest that fails without margin at ss
    set failing [expr {[fingers [dict get $analyses ss] 0] - 1}]
    return [dict create feasibility $feasibility analyses $analyses needs $needs worst $worst k $k \
        fingers [dict get $needs $worst] failing $failing temperature $temperature vddl $vddl vddh $vddh]
}

# Predict both edges' delays at one corner from the node equation
# A rise of the input pulls left down against its load stack, and the
# output rises. A fall lifts abar, pulls right down against its stack,
# lets left rise through its limiter, and the output falls.
proc ::drainshift::sizer::delays {context} {
    variable input_edge
    dict with context {}
    set mid [expr {$vddh / 2.0}]

    # Time the rising input's path from the end of the input's edge
    # The pull-down discharges the limited node and its source node together.
    set pull [expr {[through $context MN1 $vddl $mid $vbb] - [side $context left $mid 0]}]
    set load [expr {[node $context left] + [source_node $context left]}]
    set left_fall [expr {$input_edge / 2.0 + [swing $vddh $load $pull]}]
    set y_rise [swing $vddh [node $context y] [through $context MO1 $vddh $mid]]

    # Time the falling input's path
    lassign [fall_right $context] abar_rise right_fall abar_level abar_drive
    set abar_rise [expr {$input_edge / 2.0 + $abar_rise}]
    set output [fall_left $context]

    # Time the input inverter's own edge to half of VDDL, which sizes MI1
    set abar_edge [expr {$input_edge / 2.0 + [swing $vddl [node $context abar] [through $context MI1 $vddl [expr {$vddl / 2.0}]]]}]

    return [dict merge $output [dict create \
        tplh [expr {$left_fall + $y_rise}] \
        tphl [expr {$abar_rise + $right_fall + [dict get $output left_rise] + [dict get $output y_fall]}] \
        left_fall $left_fall y_rise $y_rise abar_rise $abar_rise abar_level $abar_level abar_drive $abar_drive \
        right_fall $right_fall abar_edge $abar_edge]]
}

# Return the points at which the delay rows are predicted
# The delay rows hold every section over 0 to 85 C and the VDDH range.
proc ::drainshift::sizer::delay_points {record vddl} {
    set points {}
    foreach section $::drainshift::characterise::sections {
        foreach temperature {0 85} {
            foreach vddh [dict get $record vddh] {
                lappend points [list $section $temperature $vddl $vddh]
            }
        }
    }
    return $points
}

# Predict the worst delay of each edge over the delay rows' points
proc ::drainshift::sizer::worst_delays {record folder vddl} {
    set rises {}
    set falls {}
    foreach point [delay_points $record $vddl] {
        set delays [delays [context $record $folder {*}$point]]
        dict set rises $point [dict get $delays tplh]
        dict set falls $point [dict get $delays tphl]
    }
    lassign [::drainshift::model::extremes $rises] least rise_point
    lassign [::drainshift::model::extremes $falls] least fall_point
    return [dict create tplh [dict get $rises $rise_point] tplh_at $rise_point \
        tphl [dict get $falls $fall_point] tphl_at $fall_point]
}

# Set a device's finger count in a record, or both of a pair
proc ::drainshift::sizer::set_fingers {record names count} {
    foreach name $names {
        dict set record devices $name fingers $count
    }
    return $record
}

# Read the input stage's level rows: the largest distance of abar from its
# rail, as a share of VDDL, with the input held high and held low
proc ::drainshift::sizer::input_bound {path} {
    set bounds {}
    foreach block [Blocks [Text $path "sign-off configuration"] spec] {
        if {[regexp {name\s*=\s*"(input_low|input_high)"} $block -> name]} {
            if {![regexp -line {^max\s*=\s*(\S+)} $block -> value] || ![string is double -strict $value] || $value <= 0} {
                error "the row $name in $path has no readable max"
            }
            dict set bounds $name [expr {$value / 100.0}]
        }
    }
    foreach name {input_low input_high} {
        if {![dict exists $bounds $name]} {
            error "$path holds no row $name"
        }
    }
    return $bounds
}

# Return a device's threshold sigma from its fitted or the kit's coefficient
proc ::drainshift::sizer::sigma {record fits name} {
    set device [dict get $record devices $name]
    set kind [dict get $device kind]
    if {[dict exists $fits $kind coefficient]} {
        set coefficient [dict get $fits $kind coefficient]
    } else {
        set coefficient [lindex [::drainshift::model::kit_coefficient $kind] 0]
    }
    set area [expr {[dict get $device fingers] * [dict get $device w] * [dict get $device l] * [dict get $device series]}]
    return [expr {$coefficient / sqrt($area)}]
}

# Return abar's distance from its rail, as a share of VDDL, in one held state
# With the input high, MI2 holds abar down against the leakage of MI1, whose
# gate is at VDDL. With the input low, MI1 holds abar up against the leakage
# of MI2. The on device is taken k sigma weak and the off device k sigma
# leaky, and abar settles where their currents meet.
proc ::drainshift::sizer::input_level {record context fits state k body} {
    variable halvings
    dict with context {}
    set n [expr {$k * [sigma $record $fits MI2]}]
    set p [expr {$k * [sigma $record $fits MI1]}]
    set low 0.0
    set high $vddl
    for {set step 0} {$step < $halvings} {incr step} {
        set distance [expr {($low + $high) / 2.0}]
        if {$state eq "high"} {
            set on [through $context MI2 [expr {$vddl - $n}] $distance $body]
            set off [through $context MI1 $p [expr {$vddl - $distance}]]
        } else {
            set on [through $context MI1 [expr {$vddl - $p}] $distance]
            set off [through $context MI2 $n [expr {$vddl - $distance}] $body]
        }
        if {$on > $off} {
            set high $distance
        } else {
            set low $distance
        }
    }
    return [expr {($low + $high) / 2.0 / $vddl}]
}

# Return the worst input level in one state over the sections at 85 C and both ends of VDDL
proc ::drainshift::sizer::input_worst {record folder fits state} {
    variable hot_body
    variable hot_temperature
    set k $::drainshift::model::k
    set body [expr {$state eq "high" ? $hot_body : [dict get $record vbb]}]
    set vddh [lindex [dict get $record vddh] 0]
    set levels {}
    foreach section $::drainshift::characterise::sections {
        foreach vddl [dict get $record vddl] {
            set context [context $record $folder $section $hot_temperature $vddl $vddh]
            dict set levels [list $section $hot_temperature $vddl] [input_level $record $context $fits $state $k $body]
        }
    }
    lassign [::drainshift::model::extremes $levels] least worst
    return [list [dict get $levels $worst] $worst]
}

# Give MI2 the fewest fingers that hold abar within its bound of VSS with
# the input high, then check that MI1 holds abar within its bound of VDDL
# with the input low (design review, DR15)
proc ::drainshift::sizer::input_stage {record folder fits bounds} {
    variable input_limit
    set chosen ""
    for {set count 1} {$count <= $input_limit} {incr count} {
        set record [set_fingers $record MI2 $count]
        lassign [input_worst $record $folder $fits high] level where
        if {$level <= [dict get $bounds input_low]} {
            set chosen $count
            break
        }
    }
    if {$chosen eq ""} {
        error [format "no MI2 of up to %d fingers holds abar within %.0f %% of VSS; the worst is %.1f %% at %s" \
            $input_limit [expr {[dict get $bounds input_low] * 100}] [expr {$level * 100}] [join $where]]
    }
    lassign [input_worst $record $folder $fits low] level where
    if {$level > [dict get $bounds input_high]} {
        error [format "MI1 holds abar only %.1f %% below VDDL at %s with the input low, past the %.0f %% bound" \
            [expr {$level * 100}] [join $where] [expr {[dict get $bounds input_high] * 100}]]
    }
    return $record
}

# Size the input and output inverters
# The input PMOS and each output device take the fewest fingers whose edge
# stays within its share of the delay limit at every delay point, the PMOS
# lifting abar onto MN2's gates and the output pair driving the load. The
# input NMOS takes the fewest that hold abar's low level.
proc ::drainshift::sizer::output {record folder limit vddl fits bounds} {
    variable input_passes
    variable input_share
    variable output_share

    # Settle MI1 against MI2, whose drains share abar
    set settled 0
    for {set pass 0} {$pass < $input_passes} {incr pass} {
        set before [list [dict get $record devices MI1 fingers] [dict get $record devices MI2 fingers]]
        set record [edges $record $folder $limit $vddl [list MI1 abar_edge $input_share]]
        set record [input_stage $record $folder $fits $bounds]
        if {[list [dict get $record devices MI1 fingers] [dict get $record devices MI2 fingers]] eq $before} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "the input stage did not settle in $input_passes passes of MI1 and MI2"
    }
    return [edges $record $folder $limit $vddl [list MO1 y_rise $output_share MO2 y_own $output_share]]
}

# Give each named device the fewest fingers whose edge keeps its share of the delay limit
proc ::drainshift::sizer::edges {record folder limit vddl names} {
    variable output_limit
    variable input_edge
    foreach {name edge share} $names {
        set budget [expr {$share * $limit}]
        set chosen ""
        for {set count 1} {$count <= $output_limit} {incr count} {
            set record [set_fingers $record $name $count]
            set slowest 0
            foreach point [delay_points $record $vddl] {
                set slowest [expr {max($slowest, [dict get [delays [context $record $folder {*}$point]] $edge])}]
            }
            if {$slowest <= $budget + ($edge eq "abar_edge" ? $input_edge / 2.0 : 0)} {
                set chosen $count
                break
            }
        }
        if {$chosen eq ""} {
            error [format "no %s of up to %d fingers makes its edge within %.1f ns" $name $output_limit [expr {$budget * 1e9}]]
        }
    }
    return $record
}

# Return the deck that finds the p-well's level through RBB chains
# Each copy holds the record's p-well devices in the state with the input
# low, fed from VBB through its own chain of 1 to the limit of segments.
proc ::drainshift::sizer::body_deck {record temperature} {
    variable segment_limit
    set resistor [dict get $record resistors RBB]
    set lines [list "* p-well through RBB at tt, $temperature C" {*}[body_supplies $record $temperature] ""]
    set saves {}
    for {set count 1} {$count <= $segment_limit} {incr count} {
        set previous vbb
        lappend lines "Vsense$count vbb chain${count}_0 0"
        set previous chain${count}_0
        for {set segment 1} {$segment <= $count} {incr segment} {
            lappend lines [format "Xr%d_%d %s chain%d_%d 0 sky130_fd_pr__%s l=%s" $count $segment $previous \
                $count $segment [dict get $resistor kind] [::drainshift::netlist::Size [dict get $resistor l]]]
            set previous chain${count}_$segment
        }
        lappend lines {*}[body_devices $record $count $previous]
        lappend saves "echo \"body $count \$&v($previous) \$&i(vsense$count)\""
    }
    lappend lines "" ".control" "set num_threads=1" "op" {*}$saves ".endc" ".end" ""
    return [join $lines \n]
}

# Return the kit, temperature and supplies of a p-well run at tt
proc ::drainshift::sizer::body_supplies {record temperature} {
    return [list ".lib [::drainshift::characterise::library] tt" ".temp $temperature" \
        "Vvbb vbb 0 [dict get $record vbb]" "Vvddh vddh 0 [lindex [dict get $record vddh] 0]" \
        "Vvddl vddl 0 [lindex [dict get $record vddl] 1]"]
}

# Return one copy of the record's p-well devices on a body net, input low
proc ::drainshift::sizer::body_devices {record copy body} {
    set terminals {MN1 {vddh 0 0} MN2 {0 vddl 0} MI2 {vddl 0 0}}
    set lines {}
    dict for {name pins} $terminals {
        set device [dict get $record devices $name]
        set finger 0
        foreach sides [::drainshift::netlist::sides $record $name] {
            incr finger
            lappend lines [format "X%s_%s_%d %s %s sky130_fd_pr__%s w=%s l=%s %s" $name $copy $finger \
                [join $pins] $body [dict get $device kind] [::drainshift::netlist::Size [dict get $device w]] \
                [::drainshift::netlist::Size [dict get $device l]] [::drainshift::netlist::areas $sides]]
        }
    }
    return $lines
}

# Read the p-well levels and currents that a body run printed
proc ::drainshift::sizer::body_levels {folder} {
    variable segment_limit
    set text [::drainshift::runs::log $folder]
    set levels {}
    foreach line [split $text \n] {
        if {[regexp {^body (\d+) (\S+) (\S+)$} $line -> count level current]} {
            if {![string is double -strict $level] || ![string is double -strict $current]} {
                error "[file join $folder run.log]: '$line' does not hold two numbers"
            }
            dict set levels $count [list $level $current]
        }
    }
    for {set count 1} {$count <= $segment_limit} {incr count} {
        if {![dict exists $levels $count]} {
            error "[file join $folder run.log] gives no p-well level for $count segments"
        }
    }
    return $levels
}

# Choose RBB at tt 85 C: the fewest segments whose body-bias leakage over
# one window stays within its share of the energy limit (DR2)
proc ::drainshift::sizer::resistor {levels vbb window energy_limit} {
    variable body_share
    set budget [expr {$body_share * $energy_limit}]
    dict for {count pair} $levels {
        lassign $pair level current
        set energy [expr {$vbb * abs($current) * $window}]
        if {$energy <= $budget} {
            return [list $count $level [expr {abs($current)}] $energy]
        }
    }
    error [format "no RBB of up to %d segments holds the body-bias leakage at tt 85 C within %.1f fJ" \
        [dict size $levels] [expr {$budget * 1e15}]]
}

# Predict the energy of one input rise and fall at a corner (DR2)
# Each node's charge is drawn once from its rail. The pull-down fights its
# stack for its fall time, and the output inverter conducts from rail to
# rail while left crosses between the output devices' thresholds. Each
# source node follows its limited node down to about half of VDDH, where
# the opposite node rises and turns the load off, and its limiter charges
# it back to VDDH after the edge. Leakage of the held states and of the
# p-well runs over the window.
proc ::drainshift::sizer::energy {context window body_current} {
    dict with context {}
    set mid [expr {$vddh / 2.0}]
    set delays [delays $context]

    # Charge each node from its rail
    set charge [expr {$vddh * $vddh * ([node $context left] + [node $context right] + [node $context y]) \
        + $vddl * $vddl * [node $context abar]}]

    # Add the fight of each pull-down with its stack
    set fight [expr {$vddh * [side $context left $mid 0] * ([dict get $delays left_fall] + [dict get $delays right_fall])}]

    # Add the source nodes' recharge
    set recharge [expr {$vddh * $mid * ([source_node $context left] + [source_node $context right])}]

    # Add the output inverter's crowbar while left rises
    set low [::drainshift::model::threshold [dict get $tables MO2] $::drainshift::characterise::threshold_vds 0]
    set high [expr {$vddh - [::drainshift::model::threshold [dict get $tables MO1] $::drainshift::characterise::threshold_vds 0]}]
    set slope [expr {[side $context left $mid 0] / [node $context left]}]
    set crossing [expr {max(0.0, $high - $low) / $slope}]
    set peak [expr {min([through $context MO1 $mid $mid], [through $context MO2 $mid $mid])}]
    set crowbar [expr {$vddh * $peak / 2.0 * $crossing}]

    # Add the held states' leakage over the window
    set off_high [expr {[through $context MN2 0 $vddh $vbb] + [through $context MO2 0 $vddh]}]
    set off_low [expr {[through $context MN1 0 $vddh $vbb] + [through $context MO1 0 $vddh]}]
    set leakage [expr {($vddh * ($off_high + $off_low) / 2.0 + $vbb * $body_current) * $window}]

    return [dict create total [expr {$charge + $fight + $recharge + $crowbar + $leakage}] \
        charge $charge fight $fight recharge $recharge crowbar $crowbar leakage $leakage]
}

# Size the whole cell from a target record
# The pull-down is sized for conversion with each limiter option, weakest
# first, and the first option whose predicted delays meet the limit is
# taken. When none does, the weakest stays and the shortfall is reported.
proc ::drainshift::sizer::size {record folder fits limits config bench} {
    variable limiter_limit
    set bit [bit $bench]
    lassign [delay_row $limits] limit delay_vddl
    set bounds [input_bound $config]

    set options {}
    set chosen ""
    for {set count 1} {$count <= $limiter_limit} {incr count} {
        set trial [set_fingers $record {MP3 MP4} $count]

        # Stop at the first limiter that no pull-down of the search can fight
        if {[catch {pulldown $trial $folder $fits $limit $bit} sizing]} {
            if {$count == 1} {
                error $sizing
            }
            dict set options $count [dict create failure $sizing]
            break
        }
        set trial [set_fingers $trial {MN1 MN2} [dict get $sizing fingers]]
        set trial [output $trial $folder $limit $delay_vddl $fits $bounds]
        set worst [worst_delays $trial $folder $delay_vddl]
        set slowest [expr {max([dict get $worst tplh], [dict get $worst tphl])}]
        dict set options $count [dict create sizing $sizing record $trial worst $worst slowest $slowest]
        if {$slowest <= $limit} {
            set chosen $count
            break
        }
    }
    set met [expr {$chosen ne ""}]
    if {!$met} {
        set chosen 1
    }
    set option [dict get $options $chosen]

    # Keep the input stage's worst levels for the report
    set record [dict get $option record]
    set input [dict create bounds $bounds \
        low [input_worst $record $folder $fits high] high [input_worst $record $folder $fits low]]
    return [dict create record $record options $options chosen $chosen met $met \
        limit $limit delay_vddl $delay_vddl bit $bit rbb {} input $input]
}

# Set RBB in a sizing from the p-well levels at tt 85 C
proc ::drainshift::sizer::body_resistor {sizing levels limits} {
    set record [dict get $sizing record]
    set rbb [resistor $levels [dict get $record vbb] [dict get $sizing bit] [energy_limit $limits]]
    dict set sizing record resistors RBB segments [lindex $rbb 0]
    dict set sizing rbb $rbb
    return $sizing
}

# Return a record's text, as the netlist writer and the tiler read it
proc ::drainshift::sizer::text {record target} {
    set lines [list "# [dict get $record cell]: sized record" \
        "# Written by drainshift size from the target [file tail $target]. Do not edit." "" \
        "cell [dict get $record cell]" "kit [dict get $record kit]" \
        "vddl [join [dict get $record vddl]]" "vddh [join [dict get $record vddh]]" \
        "load [dict get $record load]" "vbb [dict get $record vbb]" "loads [dict get $record loads]" ""]
    dict for {name device} [dict get $record devices] {
        set line [format "device %s %s -w %s -l %s -fingers %d" $name [dict get $device kind] \
            [::drainshift::netlist::Size [dict get $device w]] [::drainshift::netlist::Size [dict get $device l]] \
            [dict get $device fingers]]
        if {[dict get $device series] > 1} {
            append line " -series [dict get $device series]"
        }
        lappend lines $line
    }
    dict for {name resistor} [dict get $record resistors] {
        lappend lines [format "resistor %s %s -l %s -segments %d" $name [dict get $resistor kind] \
            [::drainshift::netlist::Size [dict get $resistor l]] [dict get $resistor segments]]
    }
    return [join $lines \n]\n
}
