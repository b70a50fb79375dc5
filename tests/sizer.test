# Sizer tests: load stack, conversion criterion and pull-down search

source [file join [file dirname [file normalize [info script]]] common.tcl]

set default [file join $root targets shifter.tcl]
set tables [file join $root build characterise tables]
set record [::drainshift::record::read $default]
set fits [::drainshift::report::pelgrom [file join $root build characterise pelgrom]]

# Analyse the weak corner of DR1 once
puts "  conversion analysis at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V"
set analysis [::drainshift::sizer::conversion $record $tables $fits ss 0 0.45 1.98]

# Write a copy of the default record with some lines changed
# The copy fails unless the pattern changes exactly the lines expected.
proc record_copy {folder pattern replacement expected} {
    global default
    set channel [open $default r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line $pattern $text $replacement text]
    if {$count != $expected} {
        error "the pattern changed $count lines of the default record, not $expected"
    }
    set path [file join $folder record.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test sizer-stack-balance "the limiter and the load carry one current at the solved series node" -body {
    set tables_ss [::drainshift::sizer::tables $record $tables ss 0]
    lassign [::drainshift::sizer::stack [dict get $tables_ss MP3] 1 [dict get $tables_ss MP1] 1 1.98 1.2] current drop
    set limiter [::drainshift::model::table_current [dict get $tables_ss MP3] 1.98 $drop 0]
    set load [::drainshift::model::table_current [dict get $tables_ss MP1] [expr {1.98 - $drop}] [expr {1.98 - $drop - 1.2}] 0]
    expr {abs($limiter / $load - 1) < 0.001}
} -result 1

test sizer-stack-range "a limited node at VDDH fails" -body {
    set tables_ss [::drainshift::sizer::tables $record $tables ss 0]
    ::drainshift::sizer::stack [dict get $tables_ss MP3] 1 [dict get $tables_ss MP1] 1 1.98 1.98
} -returnCodes error -result {the limited node must lie between 0 V and VDDH, not 1.98 V}

test sizer-search-bound "a search bound at the needed width passes, and one finger short fails" -body {
    set needed [::drainshift::sizer::fingers $analysis 3.6]
    list [::drainshift::sizer::fingers $analysis 3.6 $needed] \
        [catch {::drainshift::sizer::fingers $analysis 3.6 [expr {$needed - 1}]} message] \
        [string match "no pull-down of up to [expr {$needed - 1}] fingers converts at ss, 0 C*" $message]
} -result [list [::drainshift::sizer::fingers $analysis 3.6] 1 1]

test sizer-margin-widens "k sigma asks for more fingers than no margin" -body {
    expr {[::drainshift::sizer::fingers $analysis 3.6] > [::drainshift::sizer::fingers $analysis 0]}
} -result 1

test sizer-missing-tables "the sizer fails without the corner's tables" -body {
    ::drainshift::sizer::tables $record [scratch sizer-no-tables] ss 0
} -returnCodes error -match glob -result {no table *ss_0*; run drainshift characterise first}

# DR1: the criterion against a DC half-latch
# The half-latch holds the opposite node at 0 V, so the pull-down fights the
# limiter and the load. The width at which the node reaches the trip point,
# interpolated between whole fingers, must match the criterion's width.
test sizer-dr1-half-latch "the criterion's failure width matches a DC half-latch at ss, 0 C (DR1)" -body {
    set folder [scratch sizer-half-latch]
    set deck [list "* half-latches at ss 0 C" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" ".temp 0" \
        "Vvddh vddh 0 1.98" "Va a 0 0.45" "Vpwell pwell 0 0.4" "Vright right 0 0"]

    # Build one half-latch for each finger count from 1 to 16
    for {set count 1} {$count <= 16} {incr count} {
        lappend deck \
            "Xlimiter$count series$count 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
            "Xload$count left$count right series$count vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
        for {set finger 1} {$finger <= $count} {incr finger} {
            lappend deck "Xpulldown${count}_$finger left$count a 0 pwell sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
        }
    }
    lappend deck ".control" "set num_threads=1" "op"
    for {set count 1} {$count <= 16} {incr count} {
        lappend deck "print v(left$count)"
    }
    lappend deck ".endc" ".end"
    puts "  half-latch: one operating point of 16 half-latches, 1 to 16 fingers"
    set output [spice $folder $deck]
    set levels {}
    for {set count 1} {$count <= 16} {incr count} {
        if {[regexp -line "^v\\(left$count\\) = (\\S+)" $output -> value]} {
            lappend levels $value
        }
    }
    if {[llength $levels] != 16} {
        error "read [llength $levels] node levels, not 16"
    }

    # Interpolate the finger count at the trip point
    set trip [dict get $analysis trip]
    set found ""
    for {set count 1} {$count < 16} {incr count} {
        set above [lindex $levels [expr {$count - 1}]]
        set below [lindex $levels $count]
        if {$above >= $trip && $below < $trip} {
            set found [expr {$count + ($above - $trip) / ($above - $below)}]
            break
        }
    }
    set predicted [expr {[dict get $analysis fight] / [dict get $analysis unit]}]
    puts [format "  half-latch reaches the trip point %.3f V at %s fingers; the criterion needs %.2f" $trip $found $predicted]
    expr {$found ne "" && abs($found - $predicted) < 0.5}
} -result 1

# DR1: the criterion's failure width against the convert bench
# This case is a listed miss: the bench converts at the criterion's failure
# width, because the opposite load conducts below its threshold and flips
# the latch within the bit (see tests/misses.txt).
test sizer-dr1-convert-bench "the convert bench fails at the criterion's failure width at ss, 0 C (DR1)" -body {
    set folder [scratch sizer-convert]
    set failing [expr {[::drainshift::sizer::fingers $analysis 0] - 1}]
    set path [record_copy $folder {^(device MN[12] nfet_01v8_lvt -w 1.0 -l 0.15 -fingers) 8$} "\\1 $failing" 2]
    file mkdir [file join $folder build shifter]
    lassign [drainshift netlist $path -out [file join $folder build shifter]] code output
    set channel [open [file join $root benches convert.sp] r]
    set bench [read $channel]
    close $channel
    set lines [split [string map [list {$ROOT} $folder] $bench] \n]
    set deck [list [lindex $lines 0] \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" ".temp 0" \
        ".param vdd = 1.98 vddl = 0.45 cload = 20f" \
        ".include [file join $folder build shifter shifter.spice]" {*}[lrange $lines 1 end]]
    puts "  convert bench at ss, 0 C, 1.98 V, 0.45 V with $failing pull-down fingers"
    set output [spice $folder $deck]
    if {![regexp -line {^errors = (\S+)} $output -> errors]} {
        error "the convert bench printed no errors figure"
    }
    puts "  convert bench: errors = $errors"
    expr {$errors > 0}
} -result 1

# DR5: the width-independent drive ratio
test sizer-dr5-no-bias "at VBB 0 V the sizer exits non-zero and names the bias and the corner (DR5)" -body {
    set folder [scratch sizer-vbb0]
    set path [record_copy $folder {^vbb 0.4$} {vbb 0} 1]
    lassign [drainshift size $path] code output
    puts "  [lindex [split $output \n] end]"
    list $code [regexp {at fs, 0 C, VDDL 0.45 V, VDDH 1.98 V, VBB 0.0 V, below} $output]
} -result {1 1}

test sizer-dr5-full-bias "at VBB 0.4 V the drive ratio passes (DR5)" -body {
    set limit [::drainshift::sizer::delay_limit [file join $root signoff shifter.limits.toml]]
    lassign [::drainshift::sizer::feasibility $record $tables $limit] ratio worst
    puts [format "  drive ratio %.2f at %s" $ratio $worst]
    expr {$ratio > 1}
} -result 1

test sizer-ratio-bound "a drive ratio just below 1 fails and one just above passes" -body {
    list [catch {::drainshift::sizer::ratio 0.999e-9 1e-9 here}] [catch {::drainshift::sizer::ratio 1.001e-9 1e-9 here}]
} -result {1 0}

test sizer-delay-limit "the delay limit comes from the specification's limits file" -body {
    expr {[::drainshift::sizer::delay_limit [file join $root signoff shifter.limits.toml]] * 1e9}
} -result 40.0

test sizer-delay-limit-garbled "a limits file whose delay row has no max fails" -body {
    ::drainshift::sizer::delay_limit [file join $cases limits_no_max.toml]
} -returnCodes error -match glob -result {the row delay_fall in * has no readable max}

test sizer-delay-limit-missing "a missing limits file fails" -body {
    ::drainshift::sizer::delay_limit [file join $cases none.toml]
} -returnCodes error -match glob -result {the limits file * does not exist}

# Second simulation of the drain capacitance
# A 0.2 V ramp over 10 ns on the drain of an off finger draws C x 2e7 V/s.
test sizer-capacitance-second-simulation "the table's drain capacitance agrees with a drain ramp within 15 %" -body {
    set folder [scratch sizer-capacitance]
    set deck [list "* drain ramp at fs 0 C" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs" ".temp 0" \
        "Vg g 0 0" "Vb b 0 0.4" "Vd d 0 PWL(0 0.9 20n 0.9 30n 1.1 40n 1.1)" \
        "X1 d g 0 b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        ".control" "set num_threads=1" "tran 0.01n 40n 0 0.05n" \
        "meas tran ramp avg i(vd) from=24n to=26n" "meas tran still avg i(vd) from=14n to=16n" ".endc" ".end"]
    puts "  drain ramp: ngspice transient at fs, 0 C, VBS 0.4 V"
    set output [spice $folder $deck]
    regexp -line {^ramp\s+=\s+(\S+)} $output -> ramp
    regexp -line {^still\s+=\s+(\S+)} $output -> still
    set measured [expr {abs($ramp - $still) / 2e7}]
    set table [::drainshift::model::table [file join $tables fs_0 nfet_01v8_lvt_w1_l0.15.table]]
    set listed [::drainshift::model::drain_capacitance $table 0.4]
    puts [format "  drain capacitance: %.3f fF by the ramp, %.3f fF in the table" [expr {$measured * 1e15}] [expr {$listed * 1e15}]]
    expr {abs($listed / $measured - 1) < 0.15}
} -result 1

test sizer-capacitance-missing "a table without drain capacitance fails where the sizer needs it" -body {
    ::drainshift::model::drain_capacitance {device nfet_01v8_lvt} 0.4
} -returnCodes error -result {the table of nfet_01v8_lvt holds no drain capacitance}

test sizer-size-command "drainshift size names the weak section and the fault width" -body {
    lassign [drainshift size $default] code output
    list $code [regexp {pull-down: \d+ fingers of 1.0 x 0.15 um, set by fs} $output] \
        [regexp {predicted failure without margin at ss: \d+ fingers} $output]
} -result {0 1 1}

cleanupTests
