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

    # Devices whose current sets an edge at VDDL 0.45 V, each taken k sigma
    # toward off (DR17). The eight-bit tile's mismatch row draws each of
    # them once a bit in every sample, and its limits give the samples.
    variable margined {MI1 MI2 MN1 MN2}
    variable tile_bits 8
    variable tile_limits shifter8.limits.toml

    # Conversion points: temperature, and the passes that settle abar's
    # time against the trip level on a falling input
    variable conversion_temperature 0
    variable settle_passes 8

    # Time within which abar's time counts as settled, in s. The judgement
    # allows the same, since the trip level is found for the time before.
    variable settle_tolerance 1e-11

    # Power-law fits of the pull-down, by table, VDS and VGS window
    variable fits_cache {}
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
# voltage, source on the series node) carry one current. A boost raises
# the limiter's gate drive, as a threshold shift toward on. The series node
# is found by halving, since the limiter's current rises and the load's
# falls as it moves down from VDDH. Body effect in the load is left out,
# which overstates its current and errs towards a wider pull-down.
proc ::drainshift::sizer::stack {limiter limiter_fingers load load_fingers vddh node {gate 0} {boost 0}} {
    variable halvings
    if {$node >= $vddh || $node < 0} {
        error "the limited node must lie between 0 V and VDDH, not $node V"
    }
    set low 0.0
    set high [expr {$vddh - $node}]
    for {set step 0} {$step < $halvings} {incr step} {
        set drop [expr {($low + $high) / 2.0}]
        set through_limiter [expr {$limiter_fingers * [::drainshift::model::table_current $limiter [expr {$vddh + $boost}] $drop 0]}]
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
proc ::drainshift::sizer::side {context side node gate {boost 0}} {
    lassign [dict get {left {MP3 MP1} right {MP4 MP2}} $side] limiter load
    set tables [dict get $context tables]
    set fingers [dict get $context fingers]
    lassign [stack [dict get $tables $limiter] [dict get $fingers $limiter] \
        [dict get $tables $load] [dict get $fingers $load] [dict get $context vddh] $node $gate $boost] current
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
    variable margined
    set context [context $record $folder $section $temperature $vddl $vddh]
    set tables [dict get $context tables]
    set vds $::drainshift::characterise::threshold_vds
    set threshold [::drainshift::model::threshold [dict get $tables MP1] $vds 0]

    # Fit the pull-down's drive near VDDL on the grid VDS nearest VDDH/2
    set pulldown [dict get $tables MN1]
    set step [lindex $::drainshift::characterise::vds_sweep 2]
    set grid [expr {round($vddh / 2.0 / $step) * $step}]
    set window [dict get $::drainshift::report::drive_point window]
    set fit [Fit $pulldown $grid [dict get $context vbb] [expr {$vddl - $window}] [expr {$vddl + $window}]]

    # Keep each margined device's coefficient and gate area per finger
    set coefficients {}
    set areas {}
    foreach name $margined {
        set device [dict get $record devices $name]
        dict set coefficients $name [coefficient $fits [dict get $device kind]]
        dict set areas $name [expr {[dict get $device w] * [dict get $device l] * [dict get $device series]}]
    }

    set device [dict get $record devices MN1]
    return [dict merge $context [dict create threshold $threshold fit $fit bit $bit \
        w [dict get $device w] l [dict get $device l] \
        coefficient [dict get $coefficients MN1] coefficients $coefficients areas $areas]]
}

# Return the power-law fit of a table's curve in a VGS window, once per table
proc ::drainshift::sizer::Fit {table vds vbs low high} {
    variable fits_cache
    set key [list [dict get $table device] [dict get $table w] [dict get $table l] [dict get $table section] \
        [dict get $table temperature] $vds $vbs $low $high]
    if {![dict exists $fits_cache $key]} {
        dict set fits_cache $key [::drainshift::model::power_fit [::drainshift::model::curve $table $vds $vbs] $low $high]
    }
    return [dict get $fits_cache $key]
}

# Return a kind's fitted Pelgrom coefficient
proc ::drainshift::sizer::coefficient {fits kind} {
    if {![dict exists $fits $kind coefficient]} {
        error "no fitted Pelgrom coefficient for $kind; add it to the Monte Carlo pairs and run drainshift pelgrom"
    }
    return [dict get $fits $kind coefficient]
}

# Return a margined device's threshold sigma in an analysis, from its
# kind's coefficient and the gate area of all its fingers
proc ::drainshift::sizer::device_sigma {analysis name} {
    set area [expr {[dict get $analysis fingers $name] * [dict get $analysis areas $name]}]
    return [expr {[dict get $analysis coefficients $name] / sqrt($area)}]
}

# Return a number of pull-down fingers' current at a node voltage, k sigma down
proc ::drainshift::sizer::drive {analysis count k node} {
    dict set analysis fingers MN1 $count
    dict with analysis {}
    set sigma [device_sigma $analysis MN1]
    set factor [expr {$k > 0 ? [::drainshift::model::fit_factor $fit $vddl [expr {$k * $sigma}]] : 1.0}]
    set unit [::drainshift::model::table_current [dict get $tables MN1] $vddl $node $vbb]
    return [expr {$count * $unit * $factor}]
}

# Return the opposite node's flip time with the pulled-down node at a level
# The opposite node is right when MN1 pulls left down, and left when MN2
# pulls right down. Its load's gate sits at the level, plus an offset that
# shifts the load toward off.
proc ::drainshift::sizer::flip {analysis count level {opposite right} {offset 0}} {
    set puller [dict get {right MN2 left MN1} $opposite]
    dict set analysis fingers $puller $count
    set vddh [dict get $analysis vddh]
    set current [side $analysis $opposite [expr {$vddh / 2.0}] [expr {$level + $offset}]]
    return [swing $vddh [node $analysis $opposite] $current]
}

# Return the highest level of the pulled-down node that flips the latch in time
# The opposite node must flip within half a bit less the time already
# spent on abar. With no time spent, a load that cannot flip its node even
# with its gate at 0 V fails. With time spent, that case returns no level.
proc ::drainshift::sizer::trip {analysis count {opposite right} {spent 0} {offset 0}} {
    variable halvings
    dict with analysis {}
    set half [expr {$bit / 2.0 - $spent}]
    if {[flip $analysis $count 0 $opposite $offset] > $half} {
        if {$spent > 0} {
            return ""
        }
        error [format "the opposite load cannot flip its node within half a bit at %s, %s C, VDDH %s V, even with its gate at 0 V" \
            $section $temperature $vddh]
    }
    set low 0.0
    set high [expr {$vddh - 0.001}]
    for {set step 0} {$step < $halvings} {incr step} {
        set level [expr {($low + $high) / 2.0}]
        if {[flip $analysis $count $level $opposite $offset] <= $half} {
            set low $level
        } else {
            set high $level
        }
    }
    return $low
}

# Judge a pull-down of some fingers: returns pass, trip level, drive and fight
# This is the pull-down's own criterion, with abar at its rail at once.
proc ::drainshift::sizer::judge {analysis count k} {
    set level [trip $analysis $count]
    set fight [side $analysis left $level 0]
    set current [drive $analysis $count $k $level]
    return [list [expr {$current >= $fight}] $level $current $fight]
}

# Return the time for an input device, k sigma weak, to move abar between two levels
# MI1 lifts abar and MI2 pulls it down. The device's current changes as
# abar moves, so the time is summed over steps of VDDL / abar_steps. MI2
# pulls abar only through half of VDDL, where MN2 carries a few hundredths
# of its current at VDDL, so right is free to rise.
proc ::drainshift::sizer::abar_time {analysis k device from to} {
    variable abar_steps
    dict with analysis {}
    set shift [expr {$k * [device_sigma $analysis $device]}]
    set load [node $analysis abar]
    set width [expr {$vddl / $abar_steps}]
    set direction [expr {$to > $from ? 1 : -1}]
    set time 0.0
    set level $from
    for {set index 0} {$index < $abar_steps && $direction * ($to - $level) > 1e-12} {incr index} {
        set next [expr {$direction > 0 ? min(($index + 1) * $width + $from, $to) : max($from - ($index + 1) * $width, $to)}]
        set middle [expr {($level + $next) / 2.0}]
        if {$device eq "MI1"} {
            set current [through $analysis MI1 [expr {$vddl - $shift}] [expr {$vddl - $middle}]]
        } else {
            set current [through $analysis MI2 [expr {$vddl - $shift}] $middle $vbb]
        }
        if {$current <= 0} {
            return Inf
        }
        set time [expr {$time + $load * abs($next - $level) / $current}]
        set level $next
    }
    return $time
}

# Return the lowest level of abar at which MN2, k sigma weak, sinks right's
# stack with right at a level, or nothing when VDDL on its gate is too little
# MN2's shift is read from its table at the shifted gate.
proc ::drainshift::sizer::takeover {analysis count k level} {
    variable halvings
    dict set analysis fingers MN2 $count
    dict with analysis {}
    set shift [expr {$k * [device_sigma $analysis MN2]}]
    set fight [side $analysis right $level 0]
    if {[through $analysis MN2 [expr {$vddl - $shift}] $level $vbb] < $fight} {
        return ""
    }
    set low $shift
    set high $vddl
    for {set step 0} {$step < $halvings} {incr step} {
        set gate [expr {($low + $high) / 2.0}]
        if {[through $analysis MN2 [expr {$gate - $shift}] $level $vbb] >= $fight} {
            set high $gate
        } else {
            set low $gate
        }
    }
    return $high
}

# Judge conversion with abar's edges, MI1 and MI2 taken k sigma weak (DR17)
# Each input's result says whether the pull-down passes with abar at its
# rail at once (ideal) and with abar's time (pass).
proc ::drainshift::sizer::convert {analysis count k} {
    return [dict create rising [rising $analysis $count $k] falling [falling $analysis $count $k]]
}

# Judge a rising input with abar's fall
# MI2 pulls abar down through half of VDDL before right can rise, and the
# flip takes the rest of half a bit.
proc ::drainshift::sizer::rising {analysis count k} {
    foreach name {MN1 MN2} {
        dict set analysis fingers $name $count
    }
    set fall [abar_time $analysis $k MI2 [dict get $analysis vddl] [expr {[dict get $analysis vddl] / 2.0}]]
    set ideal [lindex [judge $analysis $count $k] 0]
    set level [trip $analysis $count right $fall]
    set pass 0
    set current 0.0
    set fight 0.0
    if {$level ne ""} {
        set fight [side $analysis left $level 0]
        set current [drive $analysis $count $k $level]
        set pass [expr {$current >= $fight}]
    }
    return [dict create abar $fall level $level drive $current fight $fight ideal $ideal pass $pass]
}

# Judge a falling input with abar's rise
# MI1 lifts abar to the level at which MN2 sinks right's stack at the trip
# level, and left must flip in the rest of half a bit. The trip level and
# abar's time depend on each other, so they are settled in turn. As in the
# pull-down's own criterion, the pulled-down node's own fall is not timed.
proc ::drainshift::sizer::falling {analysis count k} {
    variable settle_passes
    variable settle_tolerance
    set half [expr {[dict get $analysis bit] / 2.0}]
    foreach name {MN1 MN2} {
        dict set analysis fingers $name $count
    }

    # Settle the trip level against abar's time
    set level [trip $analysis $count left]
    set gate [takeover $analysis $count $k $level]
    set ideal [expr {$gate ne ""}]
    set spent 0.0
    set rise Inf
    for {set step 0} {$step < $settle_passes && $gate ne ""} {incr step} {
        set rise [abar_time $analysis $k MI1 0.0 $gate]
        if {$rise eq "Inf" || abs($rise - $spent) < $settle_tolerance} {
            break
        }
        set spent $rise
        set level [trip $analysis $count left $spent]
        if {$level eq ""} {
            break
        }
        set gate [takeover $analysis $count $k $level]
    }

    # Judge the last level with abar's time to its last takeover level
    set pass 0
    if {$gate ne "" && $level ne ""} {
        set rise [abar_time $analysis $k MI1 0.0 $gate]
        set pass [expr {$rise ne "Inf" && $rise + [flip $analysis $count $level left] <= $half + $settle_tolerance}]
    }
    return [dict create abar $rise takeover $gate level $level ideal $ideal pass $pass]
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
proc ::drainshift::sizer::pulldown {record folder fits limit bit k} {
    set feasibility [feasibility $record $folder $limit]
    set temperature 0
    lassign [dict get $record vddl] vddl
    set vddh [lindex [dict get $record vddh] 1]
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

# Return a device's gate area over all its fingers, in um2
proc ::drainshift::sizer::gate_area {record name} {
    set device [dict get $record devices $name]
    return [expr {[dict get $device fingers] * [dict get $device w] * [dict get $device l] * [dict get $device series]}]
}

# Return a device's threshold sigma from its kind's fitted coefficient
proc ::drainshift::sizer::sigma {record fits name} {
    set kind [dict get $record devices $name kind]
    return [expr {[coefficient $fits $kind] / sqrt([gate_area $record $name])}]
}

# Read the samples of the mismatch row in a limits file
proc ::drainshift::sizer::mismatch_samples {path} {
    foreach block [Blocks [Limits $path] spec] {
        if {[regexp {name\s*=\s*"mismatch"} $block]} {
            if {![regexp -line {^samples\s*=\s*(\S+)\s*$} $block -> value] || ![string is entier -strict $value] || $value < 1} {
                error "the row mismatch in $path has no readable samples"
            }
            return $value
        }
    }
    error "$path holds no mismatch row"
}

# Return k from the tile's count of draws, with the count and its parts
# Each margined device is drawn once a bit in every sample of the tile's
# mismatch row, and k keeps every draw within k sigma on its off side with
# the model's odds.
proc ::drainshift::sizer::margin {{limits ""}} {
    variable margined
    variable tile_bits
    variable tile_limits
    if {$limits eq ""} {
        set limits [file join $::drainshift::cli::root signoff $tile_limits]
    }
    set samples [mismatch_samples $limits]
    set draws [expr {[llength $margined] * $tile_bits * $samples}]
    return [dict create k [::drainshift::model::sigma_multiple $draws] draws $draws samples $samples \
        bits $tile_bits devices $margined odds $::drainshift::model::odds]
}

# Return each margined device's kind, coefficient, gate area, sigma and margin
proc ::drainshift::sizer::margins {record fits k} {
    variable margined
    set rows {}
    foreach name $margined {
        set kind [dict get $record devices $name kind]
        set sigma [sigma $record $fits $name]
        lappend rows [dict create name $name kind $kind coefficient [coefficient $fits $kind] \
            area [gate_area $record $name] sigma $sigma k $k margin [expr {$k * $sigma}]]
    }
    return $rows
}

# Weigh the load stack's mismatch against conversion, which it does not margin
# At every section, at the pull-down's sizing supplies, the limiter is taken
# k sigma strong in the fight, and the opposite load k sigma weak, which
# lowers the trip level. Each gives the pull-down's current, k sigma weak,
# over the stack's, and the least of each is kept. The limiter's current
# factor k sigma weak, with half of VDDH across it, gives its own edge.
proc ::drainshift::sizer::stack_margin {record folder fits k bit} {
    variable conversion_temperature
    set count [dict get $record devices MN1 fingers]
    set vddl [lindex [dict get $record vddl] 0]
    set vddh [lindex [dict get $record vddh] 1]
    set limiter [expr {$k * [sigma $record $fits MP3]}]
    set load [expr {$k * [sigma $record $fits MP2]}]
    set ratios {}
    set strong {}
    set weak {}
    set factors {}
    foreach section $::drainshift::characterise::sections {
        set analysis [conversion $record $folder $fits $section $conversion_temperature $vddl $vddh $bit]
        set level [trip $analysis $count]
        set fight [side $analysis left $level 0]
        dict set ratios $section [expr {[drive $analysis $count $k $level] / $fight}]
        dict set strong $section [expr {[drive $analysis $count $k $level] / [side $analysis left $level 0 $limiter]}]
        set lowered [trip $analysis $count right 0 $load]
        dict set weak $section [list [expr {[drive $analysis $count $k $lowered] / [side $analysis left $lowered 0]}] \
            [expr {$level - $lowered}]]
        set table [dict get $analysis tables MP3]
        dict set factors $section [expr {[::drainshift::model::table_current $table [expr {$vddh - $limiter}] [expr {$vddh / 2.0}] 0] \
            / [::drainshift::model::table_current $table $vddh [expr {$vddh / 2.0}] 0]}]
    }
    lassign [::drainshift::model::extremes $strong] strongest
    lassign [::drainshift::model::extremes [dict map {section pair} $weak {lindex $pair 0}]] weakest
    lassign [::drainshift::model::extremes $factors] slowest
    lassign [dict get $weak $weakest] weak_ratio drop
    return [dict create vddl $vddl vddh $vddh temperature $conversion_temperature \
        limiter [dict create sigma [sigma $record $fits MP3] shift $limiter section $strongest \
            ratio [dict get $ratios $strongest] strong [dict get $strong $strongest] \
            factor [dict get $factors $slowest] factor_section $slowest] \
        load [dict create sigma [sigma $record $fits MP2] shift $load section $weakest \
            ratio [dict get $ratios $weakest] weak $weak_ratio drop $drop]]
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
proc ::drainshift::sizer::input_worst {record folder fits state k} {
    variable hot_body
    variable hot_temperature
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
proc ::drainshift::sizer::input_stage {record folder fits bounds k} {
    variable input_limit
    set chosen ""
    for {set count 1} {$count <= $input_limit} {incr count} {
        set record [set_fingers $record MI2 $count]
        lassign [input_worst $record $folder $fits high $k] level where
        if {$level <= [dict get $bounds input_low]} {
            set chosen $count
            break
        }
    }
    if {$chosen eq ""} {
        error [format "no MI2 of up to %d fingers holds abar within %.0f %% of VSS; the worst is %.1f %% at %s" \
            $input_limit [expr {[dict get $bounds input_low] * 100}] [expr {$level * 100}] [join $where]]
    }
    lassign [input_worst $record $folder $fits low $k] level where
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
# input PMOS then takes more fingers while the conversion with abar's edges
# fails, and the input NMOS the fewest that hold abar's low level and let a
# rising input convert.
proc ::drainshift::sizer::output {record folder limit vddl fits bounds k bit} {
    variable input_passes
    variable input_share
    variable output_share

    # Settle MI1 against MI2, whose drains share abar
    set settled 0
    for {set pass 0} {$pass < $input_passes} {incr pass} {
        set before [list [dict get $record devices MI1 fingers] [dict get $record devices MI2 fingers]]
        set record [edges $record $folder $limit $vddl [list MI1 abar_edge $input_share]]
        set record [input_conversion $record $folder $fits $k $bit MI1]
        set record [input_stage $record $folder $fits $bounds $k]
        set record [input_conversion $record $folder $fits $k $bit MI2]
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

# Return the conversion points: every section at the conversion temperature,
# the lowest VDDL and both ends of VDDH
proc ::drainshift::sizer::conversion_points {record} {
    variable conversion_temperature
    set points {}
    foreach section $::drainshift::characterise::sections {
        foreach vddh [dict get $record vddh] {
            lappend points [list $section $conversion_temperature [lindex [dict get $record vddl] 0] $vddh]
        }
    }
    return $points
}

# Judge conversion with abar's edges at every conversion point
# Returns, for each point, the conversion analysis and its judgement.
proc ::drainshift::sizer::conversions {record folder fits k bit} {
    set result {}
    set count [dict get $record devices MN1 fingers]
    foreach point [conversion_points $record] {
        set analysis [conversion $record $folder $fits {*}$point $bit]
        dict set result $point [dict create analysis $analysis judgement [convert $analysis $count $k]]
    }
    return $result
}

# Give an input device more fingers while its edge of abar loses conversion
# MI1 answers for the falling input and MI2 for the rising one. Only a
# point at which the pull-down converts with abar at its rail at once asks
# for more fingers, since no input device mends a pull-down that is too weak
# by itself. That pull-down's own criterion judges it.
proc ::drainshift::sizer::input_conversion {record folder fits k bit name} {
    variable output_limit
    variable input_limit
    set edge [dict get {MI1 falling MI2 rising} $name]
    set limit [dict get [list MI1 $output_limit MI2 $input_limit] $name]
    set count [dict get $record devices MN1 fingers]
    set analyses [lmap point [conversion_points $record] {conversion $record $folder $fits {*}$point $bit}]
    while 1 {
        set failing {}
        foreach point [conversion_points $record] analysis $analyses {
            set judgement [$edge $analysis $count $k]
            if {[dict get $judgement ideal] && ![dict get $judgement pass]} {
                lappend failing [join $point]
            }
        }
        if {![llength $failing]} {
            return $record
        }
        set fingers [dict get $record devices $name fingers]
        if {$fingers >= $limit} {
            error [format "no %s of up to %d fingers lets a %s input convert with abar's edge at %s" \
                $name $limit $edge [join $failing {, }]]
        }
        set record [set_fingers $record $name [incr fingers]]
        set analyses [lmap analysis $analyses {dict set analysis fingers $name $fingers}]
    }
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
            if {![::drainshift::runs::finite $level] || ![::drainshift::runs::finite $current]} {
                error "[file join $folder run.log]: '$line' does not hold two finite numbers"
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
    variable tile_limits
    set bit [bit $bench]
    lassign [delay_row $limits] limit delay_vddl
    set bounds [input_bound $config]
    set margin [margin [file join [file dirname $limits] $tile_limits]]
    set k [dict get $margin k]

    set options {}
    set chosen ""
    for {set count 1} {$count <= $limiter_limit} {incr count} {
        set trial [set_fingers $record {MP3 MP4} $count]

        # Stop at the first limiter that no pull-down of the search can fight
        if {[catch {pulldown $trial $folder $fits $limit $bit $k} sizing]} {
            if {$count == 1} {
                error $sizing
            }
            dict set options $count [dict create failure $sizing]
            break
        }
        set trial [set_fingers $trial {MN1 MN2} [dict get $sizing fingers]]
        set trial [output $trial $folder $limit $delay_vddl $fits $bounds $k $bit]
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

    # Keep the input stage's worst levels for the report, and fail on one
    # past its bound, since MI1 may have grown after MI2 was sized
    set record [dict get $option record]
    set input [dict create bounds $bounds \
        low [input_worst $record $folder $fits high $k] high [input_worst $record $folder $fits low $k]]
    foreach {state name} {low input_low high input_high} {
        lassign [dict get $input $state] level where
        if {$level > [dict get $bounds $name]} {
            error [format "abar lies %.1f %% of VDDL from its rail at %s with the sized input stage, past the %.0f %% bound" \
                [expr {$level * 100}] [join $where] [expr {[dict get $bounds $name] * 100}]]
        }
    }

    # Keep the conversion with abar's edges, the margined devices and the
    # load stack's figures for the report
    set conversions [conversions $record $folder $fits $k $bit]
    set needs {}
    foreach name {MI1 MI2} {
        set alone [input_conversion [set_fingers $record $name 1] $folder $fits $k $bit $name]
        dict set needs $name [dict get $alone devices $name fingers]
    }
    return [dict create record $record options $options chosen $chosen met $met \
        limit $limit delay_vddl $delay_vddl bit $bit rbb {} input $input margin $margin \
        margins [margins $record $fits $k] conversions $conversions needs $needs \
        stack [stack_margin $record $folder $fits $k $bit]]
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
