# Grid of the plain limiter: conversion and falling delay, predicted and simulated

namespace eval ::drainshift::grid {
    # Conversion point and falling-delay point of the grid (DR12)
    variable conversion_point {fs 0 0.45 1.98}
    variable delay_point {sf 0 0.5 1.62}
}

# Return a record with a pull-down width and a limiter length
proc ::drainshift::grid::point {record fingers length} {
    set record [::drainshift::sizer::set_fingers $record {MN1 MN2} $fingers]
    foreach name {MP3 MP4} {
        dict set record devices $name l $length
        dict set record devices $name fingers 1
    }
    return $record
}

# Predict and simulate every point of the grid, and write its report
# The grid keeps the record's other devices as they stand, so it runs on a
# sized record and never sizes one.
proc ::drainshift::grid::run {base tables fits limits bench folder jobs} {
    variable conversion_point
    variable delay_point
    set bit [::drainshift::sizer::bit $bench]
    lassign [::drainshift::sizer::delay_row $limits] limit
    set load [dict get $base load]
    set folder [file normalize $folder]
    file delete -force $folder

    # Write two decks per point, each folder with its own netlist
    set points {}
    set runs {}
    foreach fingers $::drainshift::sizer::grid_fingers {
        foreach length $::drainshift::characterise::limiter_lengths {
            set record [point $base $fingers $length]
            set name w${fingers}_l$length
            lappend points [list $fingers $length $record $name]
            foreach {bench_name corner} [list convert $conversion_point delay $delay_point] {
                lassign $corner section temperature vddl vddh
                set run [file join $folder ${bench_name}_$name]
                ::drainshift::characterise::Deck $run [::drainshift::check::bench $bench_name $run $section $temperature \
                    [list vdd $vddh vddl $vddl cload $load]]
                lappend runs $run
            }
        }
    }
    puts "grid: [llength $points] points, [llength $runs] ngspice runs on $jobs jobs"

    foreach point $points {
        lassign $point fingers length record name
        foreach bench_name {convert delay} {
            ::drainshift::netlist::write $record [file join $folder ${bench_name}_$name build shifter]
        }
    }

    # Run them and set each beside its prediction
    ::drainshift::runs::parallel $runs $jobs grid
    set rows {}
    foreach point $points {
        lassign $point fingers length record name
        set analysis [::drainshift::sizer::conversion $record $tables $fits {*}$conversion_point $bit]
        lassign [::drainshift::sizer::judge $analysis $fingers 0] pass level current fight
        set predicted [dict get [::drainshift::sizer::delays [::drainshift::sizer::context $record $tables {*}$delay_point]] tphl]
        set errors [dict get [::drainshift::check::figures [file join $folder convert_$name] errors] errors]
        set falling [dict get [::drainshift::check::figures [file join $folder delay_$name] tphl_ns] tphl_ns]
        lappend rows [list $fingers $length $pass [expr {$current / $fight}] $errors [expr {$predicted * 1e9}] $falling]
    }
    return [dict create rows $rows limit $limit]
}

# Return the grid report's lines
proc ::drainshift::grid::lines {target grid} {
    variable conversion_point
    variable delay_point
    set limit [expr {[dict get $grid limit] * 1e9}]
    lassign $conversion_point section temperature vddl vddh
    set lines [list "# Grid of the plain limiter" "" \
        "Written by drainshift size --grid from the record [file tail $target]. Do not edit; run the command to renew it." "" \
        "Each point sets the pull-down's fingers of 1 um and one limiter of 0.42 um by the length given, with the other devices as the record gives them. Conversion is predicted by the criterion without margin and simulated by the convert bench at $section, $temperature C, VDDL $vddl V and VDDH $vddh V. The falling delay is predicted by the node equation and simulated by the delay bench at [lindex $delay_point 0], [lindex $delay_point 1] C, VDDL [lindex $delay_point 2] V and VDDH [lindex $delay_point 3] V. The simulations run on the schematic netlist." "" \
        "| pull-down fingers | limiter L (um) | predicted conversion | drive over stack | convert errors | predicted fall (ns) | simulated fall (ns) | both met |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    set met 0
    foreach row [dict get $grid rows] {
        lassign $row fingers length pass ratio errors predicted falling
        set both [expr {$errors == 0 && $falling <= $limit}]
        incr met $both
        lappend lines [format "| %d | %s | %s | %.2f | %s | %.1f | %.1f | %s |" $fingers $length \
            [expr {$pass ? "converts" : "fails"}] $ratio $errors $predicted $falling [expr {$both ? "yes" : "no"}]]
    }
    lappend lines "" [format "%d of %d points both convert and fall within %.0f ns in simulation." $met [llength [dict get $grid rows]] $limit]
    return $lines
}
