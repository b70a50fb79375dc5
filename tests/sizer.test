# Sizer tests: load stack, conversion criterion, sizing and the delay check

source [file join [file dirname [file normalize [info script]]] common.tcl]

set default [file join $root targets shifter.tcl]
set sized [file join $root build shifter record.tcl]
set tables [file join $root build characterise tables]
set limits [file join $root signoff shifter.limits.toml]
set record [::drainshift::record::read $sized]
set fits [::drainshift::report::pelgrom [file join $root build characterise pelgrom]]
set bit [::drainshift::sizer::bit [file join $root benches convert.sp]]
set k [dict get [::drainshift::sizer::margin] k]

# Return an instance line for one finger of a record's device, with the
# inner finger's geometry that the tables use
proc finger {name terminals device} {
    set w [dict get $device w]
    return [format "%s %s sky130_fd_pr__%s w=%s l=%s %s" $name $terminals [dict get $device kind] \
        [::drainshift::netlist::Size $w] [::drainshift::netlist::Size [dict get $device l]] \
        [::drainshift::characterise::Geometry $w]]
}

# Analyse the weak corner of DR1 once, on the sized record
puts "  conversion analysis at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V"
set analysis [::drainshift::sizer::conversion $record $tables $fits ss 0 0.45 1.98 $bit]
set failing [expr {[::drainshift::sizer::fingers $analysis 0] - 1}]

# Write a copy of a record with some lines changed
# The copy fails unless the pattern changes exactly the lines expected.
proc record_copy {folder pattern replacement expected {source ""}} {
    global default
    if {$source eq ""} {
        set source $default
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line $pattern $text $replacement text]
    if {$count != $expected} {
        error "the pattern changed $count lines of [file tail $source], not $expected"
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
    set needed [::drainshift::sizer::fingers $analysis $k]
    list [::drainshift::sizer::fingers $analysis $k $needed] \
        [catch {::drainshift::sizer::fingers $analysis $k [expr {$needed - 1}]} message] \
        [string match "no pull-down of up to [expr {$needed - 1}] fingers converts at ss, 0 C*" $message]
} -result [list [::drainshift::sizer::fingers $analysis $k] 1 1]

test sizer-margin-widens "k sigma asks for more fingers than no margin" -body {
    expr {[::drainshift::sizer::fingers $analysis $k] > [::drainshift::sizer::fingers $analysis 0]}
} -result 1

test sizer-missing-tables "the sizer fails without the corner's tables" -body {
    ::drainshift::sizer::tables $record [scratch sizer-no-tables] ss 0
} -returnCodes error -match glob -result {no table *ss_0*; run drainshift characterise first}

# DR1: the criterion against a DC half-latch
# The half-latch holds the opposite node at 0 V, so the pull-down fights the
# limiter and the load. The width at which the node reaches the trip level,
# interpolated between whole fingers, must match the criterion's width.
test sizer-dr1-half-latch "the criterion's failure width matches a DC half-latch at ss, 0 C (DR1)" -body {
    set folder [scratch sizer-half-latch]
    set deck [list "* half-latches at ss 0 C" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" ".temp 0" \
        "Vvddh vddh 0 1.98" "Va a 0 0.45" "Vpwell pwell 0 0.4" "Vright right 0 0"]

    # Build one half-latch for each finger count from 1 to 16, with the
    # sized record's limiter stack, load and pull-down fingers
    set limiter [dict get $record devices MP3]
    set load [dict get $record devices MP1]
    set pulldown [dict get $record devices MN1]
    set stages [dict get $limiter series]
    for {set count 1} {$count <= 16} {incr count} {
        set top series$count
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set bottom [expr {$stage == $stages ? "vddh" : "stack${count}_$stage"}]
            lappend deck [finger Xlimiter${count}_$stage "$top 0 $bottom vddh" $limiter]
            set top $bottom
        }
        lappend deck [finger Xload$count "left$count right series$count vddh" $load]
        for {set index 1} {$index <= $count} {incr index} {
            lappend deck [finger Xpulldown${count}_$index "left$count a 0 pwell" $pulldown]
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

    # Interpolate the finger count at the trip level of the first passing width
    lassign [::drainshift::sizer::judge $analysis [expr {$failing + 1}] 0] pass trip current fight
    set found ""
    for {set count 1} {$count < 16} {incr count} {
        set above [lindex $levels [expr {$count - 1}]]
        set below [lindex $levels $count]
        if {$above >= $trip && $below < $trip} {
            set found [expr {$count + ($above - $trip) / ($above - $below)}]
            break
        }
    }
    set predicted [expr {$fight / [::drainshift::sizer::drive $analysis 1 0 $trip]}]
    puts [format "  half-latch reaches the trip level %.3f V at %s fingers; the criterion needs %.2f" $trip $found $predicted]
    expr {$found ne "" && abs($found - $predicted) < 0.5}
} -result 1

# Run the convert bench at ss, 0 C, 1.98 V, 0.45 V with some pull-down fingers
proc convert_errors {name count} {
    global sized
    set folder [file normalize [scratch $name]]
    set path [record_copy $folder {^(device MN[12] nfet_01v8_lvt -w \S+ -l \S+ -fingers) \d+$} "\\1 $count" 2 $sized]
    ::drainshift::netlist::write [::drainshift::record::read $path] [file join $folder build shifter]
    set deck [::drainshift::check::bench convert $folder ss 0 {vdd 1.98 vddl 0.45 cload 20e-15}]
    puts "  convert bench at ss, 0 C, 1.98 V, 0.45 V with $count pull-down fingers"
    set output [spice $folder [split $deck \n]]
    if {![regexp -line {^errors = (\S+)} $output -> errors]} {
        error "the convert bench printed no errors figure"
    }
    puts "  convert bench: errors = $errors"
    return $errors
}

# DR1: the criterion's widths against the convert bench
# The failing case is a listed miss while the bench still converts at the
# criterion's failure width (see tests/misses.txt).
test sizer-dr1-convert-fails "the convert bench fails at the criterion's failure width at ss, 0 C (DR1)" -body {
    expr {[convert_errors sizer-convert-fails $failing] > 0}
} -result 1

test sizer-dr1-convert-passes "the convert bench converts one finger wider, where the criterion passes (DR1)" -body {
    convert_errors sizer-convert-passes [expr {$failing + 1}]
} -result 0

# DR5: the width-independent drive ratio
# At L = 0.5 um the pull-down's drive beats its own drain capacitance even
# without body bias, so the refusal is shown against a delay limit too short
# for any width.
test sizer-dr5-short-limit "a delay limit that no width meets fails with the bias and the corner named (DR5)" -body {
    lassign [::drainshift::sizer::feasibility $record $tables 40e-9] ratio worst
    set limit [expr {40e-9 / ($ratio * 1.05)}]
    list [catch {::drainshift::sizer::feasibility $record $tables $limit} message] \
        [regexp {at fs, 0 C, VDDL 0.45 V, VDDH 1.98 V, VBB 0.4 V, below} $message] \
        [catch {::drainshift::sizer::feasibility $record $tables [expr {40e-9 / ($ratio * 0.95)}]}]
} -result {1 1 0}

test sizer-dr5-no-bias "at VBB 0 V the drive ratio of the sized pull-down still passes, as the sizing report states (DR5)" -body {
    lassign [::drainshift::sizer::feasibility [dict replace $record vbb 0.0] $tables 40e-9] ratio worst
    puts [format "  drive ratio %.2f at %s with VBB 0 V" $ratio $worst]
    expr {$ratio > 1}
} -result 1

test sizer-dr5-full-bias "at VBB 0.4 V the drive ratio passes (DR5)" -body {
    lassign [::drainshift::sizer::delay_row $limits] limit
    lassign [::drainshift::sizer::feasibility $record $tables $limit] ratio worst
    puts [format "  drive ratio %.2f at %s" $ratio $worst]
    expr {$ratio > 1}
} -result 1

test sizer-ratio-bound "a drive ratio just below 1 fails and one just above passes" -body {
    list [catch {::drainshift::sizer::ratio 0.999e-9 1e-9 here}] [catch {::drainshift::sizer::ratio 1.001e-9 1e-9 here}]
} -result {1 0}

test sizer-delay-limit "the delay limit comes from the specification's limits file" -body {
    expr {[lindex [::drainshift::sizer::delay_row $limits] 0] * 1e9}
} -result 40.0

test sizer-delay-limit-garbled "a limits file whose delay row has no max fails" -body {
    ::drainshift::sizer::delay_row [file join $cases limits_no_max.toml]
} -returnCodes error -match glob -result {the row delay_fall in * has no readable max}

test sizer-delay-limit-missing "a missing limits file fails" -body {
    ::drainshift::sizer::delay_row [file join $cases none.toml]
} -returnCodes error -match glob -result {the limits file * does not exist}

# Second simulation of the drain capacitance
# A 0.2 V ramp over 10 ns on the drain of an off finger draws C x 2e7 V/s.
test sizer-capacitance-second-simulation "the table's drain capacitance agrees with a drain ramp within 15 %" -body {
    set folder [scratch sizer-capacitance]
    set deck [list "* drain ramp at fs 0 C" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs" ".temp 0" \
        "Vg g 0 0" "Vb b 0 0.4" "Vd d 0 PWL(0 0.9 20n 0.9 30n 1.1 40n 1.1)" \
        [finger X1 "d g 0 b" [dict get $record devices MN1]] \
        ".control" "set num_threads=1" "tran 0.01n 40n 0 0.05n" \
        "meas tran ramp avg i(vd) from=24n to=26n" "meas tran still avg i(vd) from=14n to=16n" ".endc" ".end"]
    puts "  drain ramp: ngspice transient at fs, 0 C, VBS 0.4 V"
    set output [spice $folder $deck]
    regexp -line {^ramp\s+=\s+(\S+)} $output -> ramp
    regexp -line {^still\s+=\s+(\S+)} $output -> still
    set measured [expr {abs($ramp - $still) / 2e7}]
    set table [::drainshift::model::table [::drainshift::characterise::table_path $tables fs 0 \
        [::drainshift::characterise::finger [dict get $record devices MN1]]]]
    set listed [::drainshift::model::drain_capacitance $table 0.4]
    puts [format "  drain capacitance: %.3f fF by the ramp, %.3f fF in the table" [expr {$measured * 1e15}] [expr {$listed * 1e15}]]
    expr {abs($listed / $measured - 1) < 0.15}
} -result 1

test sizer-capacitance-missing "a table without drain capacitance fails where the sizer needs it" -body {
    ::drainshift::model::drain_capacitance {device nfet_01v8_lvt} 0.4
} -returnCodes error -result {the table of nfet_01v8_lvt holds no drain capacitance}

test sizer-size-command "drainshift size writes a record that reads back with the sized widths" -body {
    set folder [scratch sizer-size]
    set out [file join $folder record.tcl]
    lassign [drainshift size $default -out $out -jobs 2] code output
    set written [::drainshift::record::read $out]
    list $code [regexp {The pull-down takes \d+ fingers, set by fs} $output] \
        [regexp {predicts failure at ss up to \d+ fingers} $output] \
        [expr {[dict get $written devices] eq [dict get $record devices]}] \
        [expr {[dict get $written resistors] eq [dict get $record resistors]}]
} -result {0 1 1 1 1}

test sizer-record-text "a sized record's text reads back as the same record" -body {
    set folder [scratch sizer-text]
    set path [file join $folder record.tcl]
    set channel [open $path w]
    puts -nonewline $channel [::drainshift::sizer::text $record $default]
    close $channel
    set again [::drainshift::record::read $path]
    expr {[dict remove $again source] eq [dict remove $record source]}
} -result 1

# DR8: the margin in the sizing report
test sizer-dr8-report "the sizing report states the tile's k and the mismatch it allows (DR8)" -body {
    set channel [open [file join $root doc sizing.md] r]
    set text [read $channel]
    close $channel
    regexp "so k = [format %.2f $k] allows \[0-9.\]+ mV of mismatch" $text
} -result 1

# Convert bench bit length
test sizer-bit "the bit length comes from the convert bench" -body {
    expr {round($bit * 1e12)}
} -result 200000

test sizer-bit-garbled "a convert bench without its bit length fails" -body {
    set folder [scratch sizer-bit]
    set path [file join $folder convert.sp]
    set channel [open $path w]
    puts $channel "* convert\nlet tbit = two hundred"
    close $channel
    ::drainshift::sizer::bit $path
} -returnCodes error -match glob -result {* sets no bit length (let tbit = ...n)}

# Specification's corners and rows
test sizer-corners "the corners come from the limits file with their temperatures" -body {
    ::drainshift::sizer::corners $limits
} -result {{tt tt 27 1.8} {ss ss 0 1.8} {ff ff 85 1.8} {sf sf 0 1.8} {fs fs 0 1.8}}

test sizer-corners-garbled "a corner without its temperature fails" -body {
    set folder [scratch sizer-corners]
    set path [file join $folder limits.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\n"
    close $channel
    ::drainshift::sizer::corners $path
} -returnCodes error -match glob -result {a corner of * lacks its name, process, temp or vdd}

test sizer-delay-row-supply "a delay row without a single VDDL fails" -body {
    ::drainshift::sizer::delay_row [file join $cases limits_no_vddl.toml]
} -returnCodes error -match glob -result {the row delay_rise in * holds no single vddl}

test sizer-delay-row "the delay rows give 40 ns at VDDL 0.5 V" -body {
    lassign [::drainshift::sizer::delay_row $limits] limit vddl
    list [expr {$limit * 1e9}] $vddl
} -result {40.0 0.5}

test sizer-energy-limit "the energy limit comes from the limits file" -body {
    expr {round([::drainshift::sizer::energy_limit $limits] * 1e15)}
} -result 400

# Body-bias resistor choice
test sizer-resistor-budget "RBB takes the fewest segments within the leakage share, in either order of currents" -body {
    set budget [expr {$::drainshift::sizer::body_share * 400e-15}]
    set current [expr {$budget / (0.4 * 200e-9)}]
    set over [expr {$current * 1.01}]
    set under [expr {$current * 0.99}]
    list [lindex [::drainshift::sizer::resistor [dict create 1 [list 0.3 $over] 2 [list 0.3 $under] 3 [list 0.3 [expr {$under / 2}]]] 0.4 200e-9 400e-15] 0] \
        [lindex [::drainshift::sizer::resistor [dict create 1 [list 0.3 $under] 2 [list 0.3 $over]] 0.4 200e-9 400e-15] 0]
} -result {2 1}

test sizer-resistor-none "RBB fails when no segment count holds the leakage" -body {
    ::drainshift::sizer::resistor [dict create 1 {0.3 1e-6} 2 {0.3 1e-6}] 0.4 200e-9 400e-15
} -returnCodes error -match glob -result {no RBB of up to 2 segments holds *}

test sizer-body-levels-short "a p-well run that lacks a segment count fails" -body {
    set folder [scratch sizer-body]
    set channel [open [file join $folder run.log] w]
    puts $channel "body 1 0.39 -1e-9"
    close $channel
    ::drainshift::sizer::body_levels $folder
} -returnCodes error -match glob -result {* gives no p-well level for 2 segments}

test sizer-body-levels-nan "a p-well run that prints nan for a level fails" -body {
    set folder [scratch sizer-body-nan]
    set channel [open [file join $folder run.log] w]
    for {set count 1} {$count <= $::drainshift::sizer::segment_limit} {incr count} {
        puts $channel "body $count [lindex {0.39 nan} [expr {$count == 2}]] -1e-9"
    }
    close $channel
    ::drainshift::sizer::body_levels $folder
} -returnCodes error -match glob -result {*: 'body 2 nan -1e-9' does not hold two finite numbers}

test sizer-body-levels-finite "a p-well run with every level finite is read" -body {
    set folder [scratch sizer-body-finite]
    set channel [open [file join $folder run.log] w]
    for {set count 1} {$count <= $::drainshift::sizer::segment_limit} {incr count} {
        puts $channel "body $count 0.39 -1e-9"
    }
    close $channel
    dict get [::drainshift::sizer::body_levels $folder] 2
} -result {0.39 -1e-9}

# Second simulation of the p-well current
# The static bench reads the body-bias pin's current of the sized cell at
# tt 27 C with the input held low; the p-well run gives the same state.
test sizer-body-static-bench "the p-well run's current at tt 27 C agrees with the static bench within 25 %" -body {
    set folder [file normalize [scratch sizer-body-static]]
    ::drainshift::netlist::write $record [file join $folder build shifter]
    set deck [::drainshift::check::bench static $folder tt 27 {vdd 1.8 vddl 0.5 cload 20e-15}]
    puts "  static bench at tt 27 C on the sized netlist"
    set output [spice $folder [split $deck \n]]
    if {![regexp -line {^ibb_low_na = (\S+)} $output -> bench]} {
        error "the static bench printed no ibb_low_na"
    }
    set runs [::drainshift::check::body $record [file join $folder body] 2]
    lassign [dict get $runs 27 [dict get $record resistors RBB segments]] level current
    set listed [expr {abs($current) * 1e9}]
    puts [format "  body current: %.2f nA by the static bench, %.2f nA by the p-well run" $bench $listed]
    expr {abs($listed / $bench - 1) < 0.25}
} -result 1

# Second simulation of the series stack
# The sizer reads a stack of N stages from the table of one finger N times
# as long. An operating point of the sized stack and of that finger, with
# the same drain voltage, must agree.
test sizer-stack-second-simulation "the limiter stack carries the current of one finger of its whole length within 5 %" -body {
    set folder [scratch sizer-stack]
    set limiter [dict get $record devices MP3]
    set stages [dict get $limiter series]
    set single [dict replace $limiter l [expr {[dict get $limiter l] * $stages}] series 1]
    set deck [list "* limiter stack against one long finger at sf 0 C" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf" ".temp 0" \
        "Vvddh vddh 0 1.98" "Vstack stack 0 0.8" "Vsingle single 0 0.8"]
    set top stack
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set bottom [expr {$stage == $stages ? "vddh" : "middle_$stage"}]
        lappend deck [finger Xstage$stage "$top 0 $bottom vddh" $limiter]
        set top $bottom
    }
    lappend deck [finger Xsingle "single 0 vddh vddh" $single] \
        ".control" "set num_threads=1" "op" "print i(vstack) i(vsingle)" ".endc" ".end"
    puts "  stack: ngspice operating point of $stages stages and one finger at sf, 0 C"
    set output [spice $folder $deck]
    if {![regexp -line {^i\(vstack\)\s+=\s+(\S+)} $output -> stack] || ![regexp -line {^i\(vsingle\)\s+=\s+(\S+)} $output -> one]} {
        error "the operating point printed no currents"
    }
    puts [format "  stack %.4g A, one finger %.4g A" $stack $one]
    expr {abs($stack / $one - 1) < 0.05}
} -result 1

# Input stage (DR15)
set config [file join $root signoff shifter.toml]
set bounds [::drainshift::sizer::input_bound $config]

test sizer-input-bound "the input stage's bounds come from the sign-off configuration's rows" -body {
    dict map {name value} $bounds {expr {round($value * 100)}}
} -result {input_low 10 input_high 10}

test sizer-input-bound-missing "a configuration without the input rows fails" -body {
    ::drainshift::sizer::input_bound $limits
} -returnCodes error -match glob -result {* holds no row input_low}

test sizer-input-bound-garbled "an input row whose max is not a number fails" -body {
    set path [file join [scratch sizer-input-garbled] shifter.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"input_low\"\nmax = ten\n\[\[spec\]\]\nname = \"input_high\"\nmax = 10"
    close $channel
    ::drainshift::sizer::input_bound $path
} -returnCodes error -match glob -result {the row input_low in * has no readable max}

test sizer-input-count "the sized MI2 holds abar within its bound, and one finger fewer does not" -body {
    set count [dict get $record devices MI2 fingers]
    set bound [dict get $bounds input_low]
    lassign [::drainshift::sizer::input_worst $record $tables $fits high $k] level where
    lassign [::drainshift::sizer::input_worst [::drainshift::sizer::set_fingers $record MI2 [expr {$count - 1}]] $tables $fits high $k] fewer
    puts [format "  abar above VSS: %.1f %% with %d fingers, %.1f %% with %d, at %s" \
        [expr {$level * 100}] $count [expr {$fewer * 100}] [expr {$count - 1}] [join $where]]
    list [expr {$level <= $bound}] [expr {$fewer > $bound}]
} -result {1 1}

test sizer-input-search-bound "an input NMOS that no count up to the limit can make fails with the worst level named" -body {
    set saved $::drainshift::sizer::input_limit
    set ::drainshift::sizer::input_limit [expr {[dict get $record devices MI2 fingers] - 1}]
    set status [catch {::drainshift::sizer::input_stage $record $tables $fits $bounds $k} message]
    set ::drainshift::sizer::input_limit $saved
    list $status [string match "no MI2 of up to * fingers holds abar within 10 % of VSS; the worst is * at *" $message]
} -result {1 1}

# Second simulation of the input stage's low level
# An operating point of the record's MI1 and MI2 with A at VDDL, without
# the k sigma margin, against the sizer's level at the same point. The
# tables are read between VDS steps of 50 mV, where the current bends, so
# the band is wide, but it still catches a factor of 2.
test sizer-input-level-second-simulation "the predicted abar level without margin agrees with an operating point within a factor of 1.5 at fs, 85 C" -body {
    set folder [scratch sizer-input-level]
    set body $::drainshift::sizer::hot_body
    set deck [list "* input stage at fs 85 C, VDDL 0.45 V, A high" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs" ".temp 85" \
        "Vvddl vddl 0 0.45" "Va a 0 0.45" "Vpwell pwell 0 $body"]
    foreach {name terminals} {MI1 "abar a vddl vddl" MI2 "abar a 0 pwell"} {
        for {set index 1} {$index <= [dict get $record devices $name fingers]} {incr index} {
            lappend deck [finger X${name}_$index $terminals [dict get $record devices $name]]
        }
    }
    lappend deck ".control" "set num_threads=1" "op" "print v(abar)" ".endc" ".end"
    puts "  input stage: ngspice operating point at fs, 85 C"
    set output [spice $folder $deck]
    if {![regexp -line {^v\(abar\)\s+=\s+(\S+)} $output -> level]} {
        error "the operating point printed no abar level"
    }
    set context [::drainshift::sizer::context $record $tables fs 85 0.45 1.62]
    set predicted [expr {[::drainshift::sizer::input_level $record $context $fits high 0 $body] * 0.45}]
    puts [format "  abar %.2f mV by operating point, %.2f mV predicted" [expr {$level * 1e3}] [expr {$predicted * 1e3}]]
    set ratio [expr {$predicted / $level}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

# Second simulation of the output stage's share (DR13)
# The energy deck integrates MO1's channel current. Moving MO1 onto a
# supply of its own in the same deck must give the same energy from that
# supply.
test sizer-output-share-second-simulation "the output stage's energy from MO1's current agrees with a separate supply within 3 % at tt 27 C" -body {
    set folder [file normalize [scratch sizer-output-share]]
    ::drainshift::netlist::write $record [file join $folder build shifter]
    set deck [::drainshift::check::energy_deck $record $folder 27 {vdd 1.8 vddl 0.5 cload 20e-15}]
    puts "  energy bench at tt 27 C with the output stage's share"
    set output [spice $folder [split $deck \n] share.sp]
    if {![regexp -line {^output_fj = (\S+)} $output -> share]} {
        error "the energy deck printed no output_fj"
    }

    # Give MO1 its own supply and integrate that supply's energy
    set path [file join $folder build shifter shifter.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line {^(XMO1_\d+ Y left) VDDH VDDH } $text {\1 VDDO VDDO } text]
    set text [string map [list ".subckt shifter A Y VDDL VDDH VBB VSS" ".subckt shifter A Y VDDL VDDH VBB VSS VDDO"] $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set lines {}
    foreach line [split [::drainshift::check::bench energy $folder tt 27 {vdd 1.8 vddl 0.5 cload 20e-15}] \n] {
        if {[string match "Xdut *" $line]} {
            set line "Xdut A Y VDDL VDDH VBB VSS VDDO shifter"
            lappend lines "Vvddo VDDO 0 PWL(0 0 10n {vdd})"
        }
        if {[regexp {^save } $line]} {
            append line " i(vvddo)"
        }
        if {$line eq ".endc"} {
            lappend lines "let own = -v(vddh)*i(vvddo)" \
                "let own_slices = (own\[0,n-2\] + own\[1,n-1\])/2 * (t1 - t0) * window" \
                "let own_fj = mean(own_slices)*length(own_slices)*1e15" {echo "own_fj = $&own_fj"}
        }
        lappend lines $line
    }
    set output [spice $folder $lines own.sp]
    if {![regexp -line {^own_fj = (\S+)} $output -> own]} {
        error "the deck with a separate output supply printed no own_fj"
    }
    puts [format "  output stage: %.2f fJ from MO1's current, %.2f fJ from its own supply" $share $own]
    list $count [expr {abs($share / $own - 1) < 0.03}]
} -result [list [dict get $record devices MO1 fingers] 1]

test sizer-extend-save "a bench with no save line or with two fails, naming the bench" -body {
    list [catch {::drainshift::check::extend "* bench\n.control\n.endc" delay {v(a)} {}} message] $message \
        [catch {::drainshift::check::extend "* bench\n.control\nsave v(a)\nsave v(y)\n.endc" energy {v(b)} {}} message] $message
} -result {1 {the delay bench has 0 save lines, not one} 1 {the energy bench has 2 save lines, not one}}

# Second simulation of the source nodes' recharge
# All the charge that left, right and their source nodes take from VDDH
# comes through the limiters' top stages. Over one input rise and fall it
# is each node's charge, the recharge of each source node and the fight.
# The recharge is about half of that sum, so a factor of 2 in it moves the
# sum by a third.
test sizer-recharge-second-simulation "the limiters' energy in the energy bench agrees with the nodes' charge, the recharge and the fight within 20 % at tt 27 C" -body {
    set folder [file normalize [scratch sizer-recharge]]
    ::drainshift::netlist::write $record [file join $folder build shifter]
    set parameters {vdd 1.8 vddl 0.5 cload 20e-15}
    set text [::drainshift::sizer::Text [file join $folder build shifter shifter.spice] "cell netlist"]
    set vectors [lmap {line instance} [regexp -all -inline -line {^(XMP[34]_\S+) \S+ VSS VDDH VDDH } $text] {
        string cat "@m.xdut.[string tolower $instance].msky130_fd_pr__pfet_01v8\[id\]"
    }]
    if {[llength $vectors] != [dict get $record devices MP3 fingers] + [dict get $record devices MP4 fingers]} {
        error "found [llength $vectors] top stages of the limiters in the netlist"
    }
    set deck [::drainshift::check::extend [::drainshift::check::bench energy $folder tt 27 $parameters] energy $vectors [list \
        "let limiter_power = v(vddh)*([join $vectors { + }])" \
        "let limiter_slices = (limiter_power\[0,n-2\] + limiter_power\[1,n-1\])/2 * (t1 - t0) * window" \
        "let limiter_fj = mean(limiter_slices)*length(limiter_slices)*1e15" {echo "limiter_fj = $&limiter_fj"}]]
    puts "  energy bench at tt 27 C with the limiters' top stages integrated"
    set output [spice $folder [split $deck \n] limiter.sp]
    if {![regexp -line {^limiter_fj = (\S+)} $output -> simulated] || ![string is double -strict $simulated]} {
        error "the energy deck printed no limiter_fj"
    }

    # Add up the model's share of the limiters
    set context [::drainshift::sizer::context $record $tables tt 27 0.5 1.8]
    set parts [::drainshift::sizer::energy $context $bit 0]
    set nodes [expr {1.8 * 1.8 * ([::drainshift::sizer::node $context left] + [::drainshift::sizer::node $context right])}]
    set predicted [expr {($nodes + [dict get $parts recharge] + [dict get $parts fight]) * 1e15}]
    puts [format "  limiters: %.1f fJ simulated, %.1f fJ predicted, %.1f fJ of it recharge" \
        $simulated $predicted [expr {[dict get $parts recharge] * 1e15}]]
    expr {abs($simulated / $predicted - 1) < 0.2}
} -result 1

# Output stage in an extracted netlist
proc extracted_cell {name lines} {
    set path [file join [scratch $name] shifter.spice]
    set channel [open $path w]
    puts $channel [join [list "* $name" ".subckt shifter A Y VDDL VDDH VBB VSS" {*}$lines ".ends shifter"] \n]
    close $channel
    return $path
}

test sizer-output-extracted "MO1 is found in an extracted netlist with its drain and source either way round" -body {
    set path [extracted_cell sizer-output-extracted [list \
        "X4 VDDH left Y VDDH sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15" \
        "X8 right_source left right VDDH sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15" \
        "X9 Y left VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15"]]
    set single $record
    dict set single devices MO1 fingers 1
    ::drainshift::check::output_fingers $single $path
} -result X4

test sizer-output-extracted-count "an extracted netlist with more MO1 devices than MO1 has fingers fails" -body {
    set path [extracted_cell sizer-output-extracted-count [list \
        "X4 VDDH left Y VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" \
        "X5 Y left VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"]]
    set single $record
    dict set single devices MO1 fingers 1
    ::drainshift::check::output_fingers $single $path
} -returnCodes error -result {shifter.spice holds 2 pfet_01v8 devices on Y left VDDH VDDH, but MO1 has 1 fingers}

test sizer-output-extracted-missing "an energy run on a missing extracted netlist fails" -body {
    ::drainshift::check::energy $record [file join $root signoff shifter.limits.toml] \
        [scratch sizer-output-extracted-missing] 1 [file join $cases no_such_extraction.spice]
} -returnCodes error -match glob -result {no extracted netlist *no_such_extraction.spice}

# Delay-check band
test sizer-band-values "the delay check holds its bands at 0.4 to 2.0 and, at the sizing corner, 0.75 to 1.33" -body {
    list $::drainshift::sizer::delay_band $::drainshift::sizer::sizing_band
} -result {{0.4 2.0} {0.75 1.33}}

test sizer-band-wide "a ratio just inside each end of the wide band passes and just past fails" -body {
    lassign $::drainshift::sizer::delay_band low high
    lmap ratio [list [expr {$low * 0.99}] [expr {$low * 1.01}] [expr {$high * 0.99}] [expr {$high * 1.01}]] {
        catch {::drainshift::check::band $ratio tt 27 1.8 tplh here}
    }
} -result {1 0 0 1}

test sizer-band-narrow "at the sizing corner the rising edge holds the narrow band, and a factor of 2 fails" -body {
    lassign $::drainshift::sizer::sizing_band low high
    lassign $::drainshift::sizer::sizing_point section temperature vddh
    lmap ratio [list [expr {$low * 0.99}] [expr {$low * 1.01}] [expr {$high * 0.99}] [expr {$high * 1.01}] 2.0 0.5] {
        catch {::drainshift::check::band $ratio $section $temperature $vddh tplh here}
    }
} -result {1 0 0 1 1 1}

test sizer-band-narrow-fall "at the sizing corner the falling edge holds the wide band" -body {
    lassign $::drainshift::sizer::delay_band low high
    lassign $::drainshift::sizer::sizing_point section temperature vddh
    lmap ratio [list [expr {$low * 0.99}] 1.5 [expr {$high * 1.01}]] {
        catch {::drainshift::check::band $ratio $section $temperature $vddh tphl here}
    }
} -result {1 0 1}

test sizer-band-garbled "a ratio that is not a number fails" -body {
    ::drainshift::check::band nan tt 27 1.8 tplh here
} -returnCodes error -match glob -result {here: simulated over predicted delay nan lies outside *}

# Judging the check's rows
proc delay_row {ratio {section tt} {vddh 1.62}} {
    dict create kind delay section $section temperature 27 vddh $vddh edge tphl predicted 1.0 simulated $ratio ratio $ratio
}

test sizer-judge-inside "rows whose ratios lie just inside the band pass, and each is judged" -body {
    lassign $::drainshift::sizer::delay_band low high
    ::drainshift::check::judge [list [delay_row [expr {$low * 1.01}]] [delay_row [expr {$high * 0.99}] ss]]
} -result 2

test sizer-judge-past-last "a ratio just past the band in the last row fails and is named" -body {
    lassign $::drainshift::sizer::delay_band low high
    ::drainshift::check::judge [list [delay_row 1.0] [delay_row [expr {$high * 1.01}] ff]]
} -returnCodes error -match glob -result {tphl at ff, 27 C, VDDH 1.62 V: simulated over predicted delay 2.02 lies outside the band 0.4 to 2.0}

test sizer-judge-past-first "a ratio just past the band in the first row fails and is named" -body {
    lassign $::drainshift::sizer::delay_band low high
    ::drainshift::check::judge [list [delay_row [expr {$high * 1.01}] ff] [delay_row 1.0]]
} -returnCodes error -match glob -result {tphl at ff, 27 C, VDDH 1.62 V: simulated over predicted delay 2.02 lies outside the band 0.4 to 2.0}

test sizer-judge-none "a check without delay rows fails" -body {
    ::drainshift::check::judge [list [dict create kind energy ratio 1.0]]
} -returnCodes error -result {the delay check holds no delay ratio to judge}

# Delay prediction against a hand calculation
# With the stack's and the tables' currents given, one stage is V x C / (2 x I).
test sizer-swing-hand "one stage's delay is V x C / (2 x I), and no current gives no delay" -body {
    list [expr {round([::drainshift::sizer::swing 1.8 20e-15 1e-6] * 1e12)}] [::drainshift::sizer::swing 1.8 20e-15 0]
} -result {18000 Inf}

test sizer-delay-edges "the falling input's path is the slower at the weak-PMOS corner, as the benches find" -body {
    set delays [::drainshift::sizer::delays [::drainshift::sizer::context $record $tables ss 0 0.5 1.62]]
    expr {[dict get $delays tphl] > [dict get $delays tplh]}
} -result 1

# Falling edge node by node, against each node simulated alone
# Each deck holds one node of the sized cell with the devices on it, driven
# from ideal sources the way the model drives it, at the delay check's split
# point. The model's share must lie within a factor of 1.5 of the deck's,
# which a factor of 2 in any term would break.
lassign $::drainshift::check::split_point split_section split_temperature split_vddh
set split_vddl [lindex [::drainshift::sizer::delay_row $limits] 1]
set split [::drainshift::sizer::delays [::drainshift::sizer::context $record $tables \
    $split_section $split_temperature $split_vddl $split_vddh]]

# Return the first lines of a deck at the split point
proc alone_deck {title} {
    global split_section split_temperature split_vddh split_vddl record
    return [list "* $title" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $split_section" ".temp $split_temperature" \
        ".options method=gear reltol=1e-4 trtol=0.3" "Vvddh vddh 0 $split_vddh" "Vvddl vddl 0 $split_vddl" \
        "Vpwell pwell 0 [dict get $record vbb]"]
}

# Return every finger of a record's device on the same terminals
proc alone_fingers {name terminals} {
    global record
    set device [dict get $record devices $name]
    set lines {}
    for {set index 1} {$index <= [dict get $device fingers]} {incr index} {
        lappend lines [finger X${name}_$index $terminals $device]
    }
    return $lines
}

# Return a limiter's stack of stages from VDDH down to a node
proc alone_stack {name node} {
    global record
    set device [dict get $record devices $name]
    set lines {}
    set top $node
    for {set stage 1} {$stage <= [dict get $device series]} {incr stage} {
        set bottom [expr {$stage == [dict get $device series] ? "vddh" : "${name}_$stage"}]
        lappend lines [finger X${name}_$stage "$top 0 $bottom vddh" $device]
        set top $bottom
    }
    return $lines
}

# Run a deck and return the values that it prints
proc alone_run {name deck names} {
    puts "  $name: ngspice at the split point"
    set output [spice [scratch $name] $deck]
    set values {}
    foreach figure $names {
        if {![regexp -line "^$figure = (\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "the deck $name printed no $figure"
        }
        dict set values $figure [expr {$value * 1e9}]
    }
    return $values
}

# Judge a share against the deck's within a factor of 1.5
proc alone_judge {what predicted simulated} {
    set ratio [expr {$simulated / $predicted}]
    puts [format "  %s: predicted %.2f ns, alone %.2f ns, ratio %.3f" $what $predicted $simulated $ratio]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
}

test sizer-split-abar-alone "abar's share of the falling edge agrees with the input inverter alone within a factor of 1.5" -body {
    set deck [alone_deck "input inverter alone"]
    lappend deck "Va a 0 PWL(0 $split_vddl 10n $split_vddl [expr {10 + $::drainshift::sizer::input_edge * 1e9}]n 0)" \
        {*}[alone_fingers MI1 "abar a vddl vddl"] {*}[alone_fingers MI2 "abar a 0 pwell"] \
        {*}[alone_fingers MN2 "vddh abar 0 pwell"] \
        ".control" "set num_threads=1" "tran 0.01n 40n 0 0.05n" \
        "meas tran input when v(a)=[expr {$split_vddl / 2.0}] fall=1" \
        "meas tran output when v(abar)=[dict get $split abar_level] rise=1" \
        "let share = output - input" "print share" ".endc" ".end"
    set values [alone_run sizer-split-abar $deck share]
    alone_judge abar [expr {[dict get $split abar_rise] * 1e9}] [dict get $values share]
} -result 1

# MN2's gate steps to the top of the step at which the model lets it take
# over, where the model drives it, and left, on MP2's gate, stays at VSS.
# MP1 hangs its gate on right between two fixed rails.
test sizer-split-right-alone "right's share of the falling edge agrees with right alone within a factor of 1.5" -body {
    set deck [alone_deck "right alone"]
    lappend deck "Vabar abar 0 PWL(0 0 10n 0 10.1n [dict get $split abar_drive])" "Vleft left 0 0" \
        {*}[alone_fingers MN2 "right abar 0 pwell"] {*}[alone_fingers MP2 "right left right_source vddh"] \
        {*}[alone_stack MP4 right_source] {*}[alone_fingers MP1 "0 right vddh vddh"] \
        ".control" "set num_threads=1" "tran 0.01n 60n 0 0.05n" \
        "meas tran input when v(abar)=[expr {[dict get $split abar_drive] / 2.0}] rise=1" \
        "meas tran output when v(right)=[expr {$split_vddh / 2.0}] fall=1" \
        "let share = output - input" "print share" ".endc" ".end"
    set values [alone_run sizer-split-right $deck share]
    alone_judge right [expr {[dict get $split right_fall] * 1e9}] [dict get $values share]
} -result 1

# Return the deck of left and the output inverter alone
# The input falls first, so left starts from where MN1's gate leaves it.
# right then falls as the model has it, to half of VDDH over right's share
# and on to VSS over the time that MP1 takes to turn on.
proc left_deck {} {
    global split split_vddl split_vddh record
    set start 12.0
    set middle [expr {$start + [dict get $split right_fall] * 1e9}]
    set end [expr {$middle + [dict get $split rest] * 1e9}]
    set deck [alone_deck "left and the output inverter alone"]
    lappend deck "Va a 0 PWL(0 $split_vddl 10n $split_vddl [expr {10 + $::drainshift::sizer::input_edge * 1e9}]n 0)" \
        "Vright right 0 PWL(0 $split_vddh ${start}n $split_vddh ${middle}n [expr {$split_vddh / 2.0}] ${end}n 0)" \
        {*}[alone_fingers MN1 "left a 0 pwell"] {*}[alone_fingers MP1 "left right left_source vddh"] \
        {*}[alone_stack MP3 left_source] {*}[alone_fingers MP2 "right left right vddh"] \
        {*}[alone_fingers MO1 "y left vddh vddh"] {*}[alone_fingers MO2 "y left 0 0"] \
        "Cload y 0 [dict get $record load]" \
        ".control" "set num_threads=1" "tran 0.01n [expr {round($end) + 40}]n 0 0.05n" \
        "meas tran input when v(right)=[expr {$split_vddh / 2.0}] fall=1" \
        "meas tran switched when v(left)=[dict get $split switching] rise=1" \
        "meas tran output when v(y)=[expr {$split_vddh / 2.0}] fall=1" \
        "let left_share = switched - input" "let both = output - input" "print left_share both" ".endc" ".end"
    return $deck
}

# The boundary between left's share and Y's is where left crosses the
# output inverter's switching level. At VDDH 1.62 V left climbs slowly
# there, so a small error in left's plateau moves that boundary a long
# way. The two shares are judged together, and left's alone below.
test sizer-split-left-alone "left's and Y's shares of the falling edge together agree with left and the output inverter alone within a factor of 1.5" -body {
    set values [alone_run sizer-split-left [left_deck] {left_share both}]
    alone_judge "left and Y" [expr {([dict get $split left_rise] + [dict get $split y_fall]) * 1e9}] [dict get $values both]
} -result 1

# A listed miss: the model's plateau leaves out left's start below VSS,
# where MN1's gate couples it as the input falls, and the drag that right's
# fall puts on left through MP1 and MP2.
test sizer-split-left-share "left's own share agrees with left alone within a factor of 1.5" -body {
    set values [alone_run sizer-split-left-share [left_deck] {left_share both}]
    alone_judge left [expr {[dict get $split left_rise] * 1e9}] [dict get $values left_share]
} -result 1

# The output inverter's switching level against a DC sweep
test sizer-switching-dc "the output inverter's switching level agrees with an ngspice DC sweep within 20 mV at the split point" -body {
    set deck [alone_deck "output inverter transfer"]
    lappend deck "Vleft left 0 0" {*}[alone_fingers MO1 "y left vddh vddh"] {*}[alone_fingers MO2 "y left 0 0"] \
        ".control" "set num_threads=1" "dc vleft 0 $split_vddh 0.001" \
        "meas dc level when v(y)=[expr {$split_vddh / 2.0}]" "print level" ".endc" ".end"
    puts "  switching level: ngspice DC sweep"
    set output [spice [scratch sizer-switching] $deck]
    if {![regexp -line {^level = (\S+)} $output -> level]} {
        error "the DC sweep printed no switching level"
    }
    puts [format "  switching level: %.4f V by DC sweep, %.4f V predicted" $level [dict get $split switching]]
    expr {abs($level - [dict get $split switching]) < 0.02}
} -result 1

# Both ways of splitting left's share from Y's
# With the sized limiter the plateau lies above the switching level, so
# left crosses it while it shares charge. With a tenth of the limiter's
# channel the plateau lies below it, and left's share takes in the climb.
test sizer-fall-left-plateau "left crosses the switching level within right's fall when the plateau lies above it, and after it when below, and Y's own fall leaves out right's part" -body {
    set context [::drainshift::sizer::context $record $tables $split_section $split_temperature $split_vddl $split_vddh]
    set above [::drainshift::sizer::fall_left $context]
    dict set context gate MP3 [expr {[dict get $context gate MP3] / 10.0}]
    set below [::drainshift::sizer::fall_left $context]
    foreach {name result} [list above $above below $below] {
        puts [format "  %s: plateau %.3f V, switching %.3f V, right's rest %.2f ns, left %.2f ns, Y %.2f ns" $name \
            [dict get $result plateau] [dict get $result switching] [expr {[dict get $result rest] * 1e9}] \
            [expr {[dict get $result left_rise] * 1e9}] [expr {[dict get $result y_fall] * 1e9}]]
    }
    list [expr {[dict get $above plateau] > [dict get $above switching]}] \
        [expr {[dict get $above left_rise] < [dict get $above rest]}] \
        [expr {[dict get $above y_own] < [dict get $above y_fall]}] \
        [expr {[dict get $below plateau] < [dict get $below switching]}] \
        [expr {[dict get $below left_rise] > [dict get $below rest]}] \
        [expr {[dict get $below y_own] == [dict get $below y_fall] && [dict get $below y_fall] > 0}]
} -result {1 1 1 1 1 1}

test sizer-fall-left-none "an output inverter without MO2 never pulls Y down, and the falling edge has no end" -body {
    set context [::drainshift::sizer::context $record $tables $split_section $split_temperature $split_vddl $split_vddh]
    dict set context fingers MO2 0
    set result [::drainshift::sizer::fall_left $context]
    list [dict get $result left_rise] [dict get $result y_fall] [dict get $result y_own] [dict get [::drainshift::sizer::delays $context] tphl]
} -result {Inf Inf Inf Inf}

# DR2: energy from the bench beside the prediction
# A listed miss while the prediction falls more than a factor of 2 short.
test sizer-dr2-energy "the energy prediction lies within a factor of 2 of the bench at tt 0, 27 and 85 C (DR2)" -body {
    set channel [open [file join $root doc delay_check.md] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\| temperature \(C\) \|(.*)\|$} $text -> header]} {
        error "the delay check report has no energy table"
    }
    set column [lsearch -exact [lmap cell [split $header |] {string trim $cell}] ratio]
    if {$column < 0} {
        error "the delay check report's energy table has no ratio column"
    }
    set ratios {}
    foreach temperature {0 27 85} {
        if {![regexp -line "^\\| $temperature \\|(.*)\\|\$" $text -> cells]} {
            error "the delay check report has no energy row at $temperature C"
        }
        set ratio [string trim [lindex [split $cells |] $column]]
        if {![string is double -strict $ratio]} {
            error "the energy row at $temperature C holds no ratio: $cells"
        }
        puts "  energy at tt $temperature C: bench over prediction $ratio"
        lappend ratios $ratio
    }
    expr {[tcl::mathfunc::max {*}$ratios] <= 2.0 && [tcl::mathfunc::min {*}$ratios] >= 0.5}
} -result 1

cleanupTests
