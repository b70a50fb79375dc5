# Mismatch margin on the devices that set an edge at VDDL 0.45 V (DR17)

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sized [file join $root build shifter record.tcl]
set tables [file join $root build characterise tables]
set record [::drainshift::record::read $sized]
set fits [::drainshift::report::pelgrom [file join $root build characterise pelgrom]]
set bit [::drainshift::sizer::bit [file join $root benches convert.sp]]
set margin [::drainshift::sizer::margin]
set k [dict get $margin k]

# Count of draws behind k
test margin-draws "k comes from four devices drawn once a bit in each of the tile's 40 samples, 1280 draws" -body {
    list [dict get $margin devices] [dict get $margin bits] [dict get $margin samples] [dict get $margin draws] [format %.3f $k]
} -result {{MI1 MI2 MN1 MN2} 8 40 1280 3.768}

test margin-samples-garbled "a mismatch row whose samples are not a whole number fails" -body {
    ::drainshift::sizer::margin [file join $cases limits_mismatch_garbled.toml]
} -returnCodes error -match glob -result {the row mismatch in *limits_mismatch_garbled.toml has no readable samples}

test margin-samples-missing "a limits file without a mismatch row fails" -body {
    ::drainshift::sizer::margin [file join $cases limits_no_vddl.toml]
} -returnCodes error -match glob -result {*limits_no_vddl.toml holds no mismatch row}

test margin-no-fit "a kind without a fitted coefficient fails where the sizer needs its sigma" -body {
    ::drainshift::sizer::coefficient $fits nokit_fet
} -returnCodes error -result {no fitted Pelgrom coefficient for nokit_fet; add it to the Monte Carlo pairs and run drainshift pelgrom}

# Gate area by hand: MP3 is one finger of two 0.42 x 8 um stages, 6.72 um2
test margin-gate-area "a device's gate area counts fingers, W, L and the stages in series" -body {
    format %.2f [::drainshift::sizer::gate_area [::drainshift::sizer::set_fingers $record MP3 1] MP3]
} -result 6.72

test margin-sigmas "each margined device's sigma is its own kind's fitted A over the root of its gate area" -body {
    set results {}
    foreach row [::drainshift::sizer::margins $record $fits $k] {
        set name [dict get $row name]
        set device [dict get $record devices $name]
        set area [expr {[dict get $device fingers] * [dict get $device w] * [dict get $device l]}]
        set expected [expr {[dict get $fits [dict get $device kind] coefficient] / sqrt($area)}]
        puts [format "  %s: %s, sigma %.2f mV, margin %.1f mV" $name [dict get $row kind] \
            [expr {[dict get $row sigma] * 1e3}] [expr {[dict get $row margin] * 1e3}]]
        lappend results $name [expr {abs([dict get $row sigma] / $expected - 1) < 1e-9}]
    }
    set results
} -result {MI1 1 MI2 1 MN1 1 MN2 1}

# Sizing report
test margin-report "the sizing report tables each margined device's kind, coefficient, gate area, sigma, k and margin, and the draws behind k" -body {
    set channel [open [file join $root doc sizing.md] r]
    set text [read $channel]
    close $channel
    set rows 0
    foreach name [dict get $margin devices] {
        set pattern [format {^\| %s \| %s \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| %.2f \| [0-9.]+ \|$} \
            $name [dict get $record devices $name kind] $k]
        incr rows [regexp -line $pattern $text]
    }
    list $rows [regexp "makes [dict get $margin draws] draws at each of its points" $text] \
        [regexp -line {^\| MP3, MP4 \| no \|} $text] [regexp -line {^\| MO1, MO2 \| no \|} $text]
} -result {4 1 1 1}

# A too-weak input inverter fails conversion in the sizer
# At sf, 0 C the input PMOS is at its weakest. DR17 put one finger, k sigma
# weak, at about 245 ns to lift abar, past half a bit.
test margin-weak-input-pmos "one finger of MI1 fails a falling input at sf, 0 C, VDDL 0.45 V, VDDH 1.98 V, and the sized MI1 converts" -body {
    set results {}
    foreach count [list 1 [dict get $record devices MI1 fingers]] {
        set trial [::drainshift::sizer::set_fingers $record MI1 $count]
        set analysis [::drainshift::sizer::conversion $trial $tables $fits sf 0 0.45 1.98 $bit]
        set falling [::drainshift::sizer::falling $analysis [dict get $record devices MN1 fingers] $k]
        puts [format "  MI1 of %d fingers: abar reaches %.3f V after %.1f ns" $count [dict get $falling takeover] \
            [expr {[dict get $falling abar] * 1e9}]]
        lappend results [dict get $falling pass]
    }
    set results
} -result {0 1}

test margin-input-conversion "the sizer gives a one-finger MI1 the fewest fingers with which every falling input converts, and fails below them" -body {
    set trial [::drainshift::sizer::set_fingers $record MI1 1]
    set raised [::drainshift::sizer::input_conversion $trial $tables $fits $k $bit MI1]
    set count [dict get $raised devices MI1 fingers]
    puts "  MI1 raised from 1 to $count fingers"
    set saved $::drainshift::sizer::output_limit
    set ::drainshift::sizer::output_limit [expr {$count - 1}]
    set status [catch {::drainshift::sizer::input_conversion $trial $tables $fits $k $bit MI1} message]
    set ::drainshift::sizer::output_limit $saved
    list [expr {$count > 1}] $status [string match "no MI1 of up to [expr {$count - 1}] fingers lets a falling input convert with abar's edge at *sf 0 0.45 1.98*" $message]
} -result {1 1 1}

# An input NMOS whose coefficient is made 30 times its kind's, so that k
# sigma takes about 0.28 V of its gate drive
test margin-weak-input-nmos "an MI2 far weaker than k sigma fails a rising input, and the sized one converts" -body {
    set analysis [::drainshift::sizer::conversion $record $tables $fits ss 0 0.45 1.98 $bit]
    set count [dict get $record devices MN1 fingers]
    set sized_pass [dict get [::drainshift::sizer::rising $analysis $count $k] pass]
    dict set analysis coefficients MI2 [expr {30 * [dict get $analysis coefficients MI2]}]
    set weak [::drainshift::sizer::rising $analysis $count $k]
    puts [format "  abar falls through half of VDDL in %.1f ns with the weakened MI2" [expr {[dict get $weak abar] * 1e9}]]
    list $sized_pass [dict get $weak pass]
} -result {1 0}

# The planted fault's pull-down fails by itself, which no input device mends
test margin-fault-pulldown "at the planted fault's width the falling input fails with abar at once, and MI1 is not raised for it" -body {
    set analysis [::drainshift::sizer::conversion $record $tables $fits ss 0 0.45 1.98 $bit]
    set failing [expr {[::drainshift::sizer::fingers $analysis 0] - 1}]
    set trial [::drainshift::sizer::set_fingers $record {MN1 MN2} $failing]
    set falling [::drainshift::sizer::falling $analysis $failing $k]
    set raised [::drainshift::sizer::input_conversion $trial $tables $fits $k $bit MI1]
    list [dict get $falling ideal] [dict get $falling pass] \
        [expr {[dict get $raised devices MI1 fingers] == [dict get $record devices MI1 fingers]}]
} -result {0 0 1}

test margin-settle "a falling input's trip level drops below the one without abar's time, and abar's time plus the flip fits half a bit" -body {
    set analysis [::drainshift::sizer::conversion $record $tables $fits sf 0 0.45 1.98 $bit]
    set count [dict get $record devices MN1 fingers]
    set falling [::drainshift::sizer::falling $analysis $count $k]
    set alone [::drainshift::sizer::trip $analysis $count left]
    set flip [::drainshift::sizer::flip $analysis $count [dict get $falling level] left]
    puts [format "  trip level %.3f V with abar's %.1f ns, %.3f V without; flip %.1f ns" [dict get $falling level] \
        [expr {[dict get $falling abar] * 1e9}] $alone [expr {$flip * 1e9}]]
    list [expr {[dict get $falling level] < $alone}] \
        [expr {[dict get $falling abar] + $flip <= $bit / 2.0 + $::drainshift::sizer::settle_tolerance}]
} -result {1 1}

test margin-left-out "the load stack at k sigma, a strong limiter or a weak opposite load, leaves the sized pull-down above the stack's current" -body {
    set stack [::drainshift::sizer::stack_margin $record $tables $fits $k $bit]
    set limiter [dict get $stack limiter]
    set load [dict get $stack load]
    puts [format "  strong limiter: %.3f at %s; weak load: %.3f at %s, trip level %.0f mV lower; without: %.3f" \
        [dict get $limiter strong] [dict get $limiter section] [dict get $load weak] [dict get $load section] \
        [expr {[dict get $load drop] * 1e3}] [dict get $limiter ratio]]
    list [expr {[dict get $limiter strong] >= 1}] [expr {[dict get $limiter strong] < [dict get $limiter ratio]}] \
        [expr {[dict get $load weak] >= 1}] [expr {[dict get $load drop] > 0}]
} -result {1 1 1 1}

# Fixed runs at ss, 0 C, VDDL 0.45 V
# Each run copies the sized schematic into its own folder and moves every
# finger of one device onto a gate node that a series source shifts toward
# off: above the input for a PMOS, below it for an NMOS. The convert bench
# then drives its pattern and counts wrong output levels.
proc shifted {folder name shift} {
    global record
    ::drainshift::netlist::write $record [file join $folder build shifter]
    foreach {device kind terminals first} [::drainshift::netlist::devices $record] {
        if {$device eq $name} {
            break
        }
    }
    if {$device ne $name} {
        error "the cell has no device $name"
    }
    set gate [lindex $terminals 1]
    set node [string tolower $name]_gate
    set path [file join $folder build shifter shifter.spice]
    set text [::drainshift::sizer::Text $path "cell netlist"]
    set count [regsub -all -line "^(X${name}_\\d+ \\S+) $gate (\\S+ \\S+ sky130_fd_pr__$kind )" $text "\\1 $node \\2" text]
    if {$count != [dict get $record devices $name fingers]} {
        error "moved $count fingers of $name onto the shifted gate, not [dict get $record devices $name fingers]"
    }
    set source [expr {[string match p* $kind] ? "Vshift_$name $node $gate $shift" : "Vshift_$name $gate $node $shift"}]
    set text [string map [list "\n.ends " "\n$source\n.ends "] $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $count
}

# Write one run's folder and deck
proc shifted_run {name device multiple vddh} {
    global record fits k
    set folder [file normalize [scratch margin_$name]]
    set shift [expr {$multiple * $k * [::drainshift::sizer::sigma $record $fits $device]}]
    ::drainshift::characterise::Deck $folder [::drainshift::check::bench convert $folder ss 0 \
        [list vdd $vddh vddl 0.45 cload 20e-15]]
    shifted $folder $device [format %.5f $shift]
    puts [format "  %s: %s shifted %.1f mV toward off, VDDH %s V" $name $device [expr {$shift * 1e3}] $vddh]
    return $folder
}

set runs {}
foreach {name device multiple vddh} {
    mi1_162 MI1 1 1.62 mi1_198 MI1 1 1.98 mi2_162 MI2 1 1.62 mi2_198 MI2 1 1.98
    mn2_162 MN2 1 1.62 mn2_198 MN2 1 1.98 mn1_198 MN1 1 1.98 mi1_3k MI1 3 1.98 mi1_5k MI1 5 1.98
} {
    dict set runs $name [shifted_run $name $device $multiple $vddh]
}
puts "  fixed runs: [dict size $runs] convert benches on 2 jobs"
catch {::drainshift::runs::parallel [dict values $runs] 2 margin} failure

# Return a fixed run's figures, or fail when the bench printed none
proc run_figures {name {names errors}} {
    global runs
    set figures [::drainshift::check::figures [dict get $runs $name] $names]
    puts "  $name: [join [lmap {key value} $figures {string cat "$key = $value"}] {, }]"
    return $figures
}

test margin-shifted-netlist "the shifted netlist puts every finger of the device on one shifted gate, and a device that the cell lacks fails" -body {
    set folder [scratch margin_netlist]
    list [shifted $folder MN2 0.0125] [regexp -line {^Vshift_MN2 abar mn2_gate 0.0125$} \
        [::drainshift::sizer::Text [file join $folder build shifter shifter.spice] netlist]] \
        [catch {shifted $folder MX9 0.01} message] $message
} -result [list [dict get $record devices MN2 fingers] 1 1 {the cell has no device MX9}]

test margin-fixed-mi1 "MI1 k sigma weak on every finger converts at ss, 0 C, VDDL 0.45 V, VDDH 1.62 and 1.98 V (DR17)" -body {
    lmap name {mi1_162 mi1_198} {dict get [run_figures $name {errors slowest_edge_ns}] errors}
} -result {0 0}

test margin-fixed-mi2 "MI2 k sigma weak on every finger converts at ss, 0 C, VDDL 0.45 V, VDDH 1.62 and 1.98 V (DR17)" -body {
    lmap name {mi2_162 mi2_198} {dict get [run_figures $name {errors slowest_edge_ns}] errors}
} -result {0 0}

test margin-fixed-mn2 "MN2 k sigma weak on every finger converts at ss, 0 C, VDDL 0.45 V, VDDH 1.62 and 1.98 V (DR17)" -body {
    lmap name {mn2_162 mn2_198} {dict get [run_figures $name {errors slowest_edge_ns}] errors}
} -result {0 0}

# MN2 is the pull-down whose weakness loses conversion first, since its
# edge waits for abar and ends on left, the heavier node
test margin-fixed-pulldown-choice "MN2 k sigma weak gives a slower edge than MN1 k sigma weak at VDDH 1.98 V" -body {
    expr {[dict get [run_figures mn2_198 {errors slowest_edge_ns}] slowest_edge_ns] > \
        [dict get [run_figures mn1_198 {errors slowest_edge_ns}] slowest_edge_ns]}
} -result 1

# The sizer budgets abar and the flip within half a bit, but the bench
# reads each output only at the end of its 200 ns bit. This case is a
# listed miss while MI1 shifted 3k sigma still converts in the full bit.
test margin-fixed-mi1-3k "MI1 3k sigma weak loses conversion at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V" -body {
    expr {[dict get [run_figures mi1_3k] errors] > 0}
} -result 1

test margin-fixed-mi1-5k "MI1 5k sigma weak loses conversion at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V, so the fixed runs can fail" -body {
    expr {[dict get [run_figures mi1_5k] errors] > 0}
} -result 1

cleanupTests
