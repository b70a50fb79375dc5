# Sizer: the conversion criterion and the pull-down width

namespace eval ::drainshift::sizer {
    # Widest pull-down that the search tries, in fingers
    variable search_limit 64

    # Halvings of the series node's voltage in the load stack
    variable halvings 50

    # Tables already read, by path
    variable cache {}
}

# Read the tables of a record's fingers at one corner, keyed by device name
proc ::drainshift::sizer::tables {record folder section temperature} {
    variable cache
    set result {}
    dict for {name device} [dict get $record devices] {
        set finger [list [dict get $device kind] \
            [::drainshift::netlist::Size [dict get $device w]] \
            [::drainshift::netlist::Size [dict get $device l]]]
        set path [::drainshift::characterise::table_path $folder $section $temperature $finger]
        if {![file exists $path]} {
            error "no table $path; run drainshift characterise first"
        }
        if {![dict exists $cache $path]} {
            dict set cache $path [::drainshift::model::table $path]
        }
        dict set result $name [dict get $cache $path]
    }
    return $result
}

# Return the load stack's current with the limited node at a voltage
# The limiter (gate at VSS, source on VDDH) and the load (gate at the low
# node, 0 V, source on the series node) carry one current. The series node
# is found by halving, since the limiter's current rises and the load's
# falls as it moves down from VDDH. Body effect in the load is left out,
# which overstates its current and errs towards a wider pull-down.
proc ::drainshift::sizer::stack {limiter limiter_fingers load load_fingers vddh node} {
    variable halvings
    if {$node >= $vddh || $node < 0} {
        error "the limited node must lie between 0 V and VDDH, not $node V"
    }
    set low 0.0
    set high [expr {$vddh - $node}]
    for {set step 0} {$step < $halvings} {incr step} {
        set drop [expr {($low + $high) / 2.0}]
        set through_limiter [expr {$limiter_fingers * [::drainshift::model::table_current $limiter $vddh $drop 0]}]
        set through_load [expr {$load_fingers * [::drainshift::model::table_current $load [expr {$vddh - $drop}] [expr {$vddh - $drop - $node}] 0]}]
        if {$through_limiter > $through_load} {
            set high $drop
        } else {
            set low $drop
        }
    }
    return [list [expr {($through_limiter + $through_load) / 2.0}] $drop]
}

# Analyse conversion at one corner for the record's devices
# The latch trips once the pulled-down node falls one load threshold below
# VDDH, where the opposite load starts to conduct (design review, DR1).
proc ::drainshift::sizer::conversion {record folder fits section temperature vddl vddh} {
    set tables [tables $record $folder $section $temperature]
    set vbs [dict get $record vbb]
    set vds $::drainshift::characterise::threshold_vds

    # Find the trip point from the load's threshold
    set load [dict get $tables MP1]
    set threshold [::drainshift::model::threshold $load $vds 0]
    set trip [expr {$vddh - $threshold}]

    # Find the load stack's current there
    set devices [dict get $record devices]
    lassign [stack [dict get $tables MP3] [dict get $devices MP3 fingers] \
        $load [dict get $devices MP1 fingers] $vddh $trip] fight drop

    # Fit the pull-down's drive near VDDL on the grid VDS below the trip
    set pulldown [dict get $tables MN1]
    set step [lindex $::drainshift::characterise::vds_sweep 2]
    set grid [expr {floor($trip / $step + 1e-9) * $step}]
    set curve [::drainshift::model::curve $pulldown $grid $vbs]
    set window [dict get $::drainshift::report::drive_point window]
    set fit [::drainshift::model::power_fit $curve [expr {$vddl - $window}] [expr {$vddl + $window}]]
    set unit [::drainshift::model::table_current $pulldown $vddl $trip $vbs]

    return [dict create section $section temperature $temperature vddl $vddl vddh $vddh vbb $vbs \
        threshold $threshold trip $trip fight $fight drop $drop unit $unit fit $fit \
        w [dict get $devices MN1 w] l [dict get $devices MN1 l] \
        coefficient [dict get $fits [dict get $devices MN1 kind] coefficient]]
}

# Return the pull-down current of a number of fingers, k sigma down
proc ::drainshift::sizer::drive {analysis fingers k} {
    dict with analysis {}
    set sigma [expr {$coefficient / sqrt($fingers * $w * $l)}]
    set factor [expr {$k > 0 ? [::drainshift::model::fit_factor $fit $vddl [expr {$k * $sigma}]] : 1.0}]
    return [expr {$fingers * $unit * $factor}]
}

# Return the fewest fingers whose current, k sigma down, beats the load stack
proc ::drainshift::sizer::fingers {analysis k {limit ""}} {
    variable search_limit
    if {$limit eq ""} {
        set limit $search_limit
    }
    for {set count 1} {$count <= $limit} {incr count} {
        if {[drive $analysis $count $k] >= [dict get $analysis fight]} {
            return $count
        }
    }
    dict with analysis {}
    error [format "no pull-down of up to %d fingers converts at %s, %s C, VDDL %s V, VDDH %s V, VBB %s V with k = %s" \
        $limit $section $temperature $vddl $vddh $vbb $k]
}

# Read the smaller delay limit of the specification's limits file, in s
proc ::drainshift::sizer::delay_limit {path} {
    if {![file exists $path]} {
        error "the limits file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set limits {}
    foreach block [lrange [split [string map [list {[[spec]]} \x00] $text] \x00] 1 end] {
        if {[regexp {name\s*=\s*"(delay_rise|delay_fall)"} $block -> name]} {
            if {![regexp -line {^max\s*=\s*(\S+)} $block -> value] || ![string is double -strict $value]} {
                error "the row $name in $path has no readable max"
            }
            lappend limits [expr {$value * 1e-9}]
        }
    }
    if {[llength $limits] != 2} {
        error "$path holds [llength $limits] of the rows delay_rise and delay_fall, not both"
    }
    return [tcl::mathfunc::min {*}$limits]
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
proc ::drainshift::sizer::pulldown {record folder fits limit} {
    set feasibility [feasibility $record $folder $limit]
    set temperature 0
    lassign [dict get $record vddl] vddl
    set vddh [lindex [dict get $record vddh] 1]
    set k $::drainshift::model::k
    set analyses {}
    set needs {}
    foreach section $::drainshift::characterise::sections {
        set analysis [conversion $record $folder $fits $section $temperature $vddl $vddh]
        dict set analyses $section $analysis
        dict set needs $section [fingers $analysis $k]
    }
    lassign [::drainshift::model::extremes $needs] least worst

    # The planted fault's width: the widest that fails without margin at ss
    set failing [expr {[fingers [dict get $analyses ss] 0] - 1}]
    return [dict create feasibility $feasibility analyses $analyses needs $needs worst $worst k $k \
        fingers [dict get $needs $worst] failing $failing temperature $temperature vddl $vddl vddh $vddh]
}
