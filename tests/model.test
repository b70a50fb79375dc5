# Sizing model tests: thresholds, Pelgrom fit, drive fit and their inputs

source [file join [file dirname [file normalize [info script]]] common.tcl]

set default [file join $root targets shifter.tcl]
set tables [file join $root build characterise tables]
set samples [file join $root build characterise pelgrom]

# Write a table whose current is exponential in VGS and crosses 100 nA x W/L at a set threshold
proc synthetic_table {path threshold} {
    set current [expr {100e-9 / 0.15}]
    set lines [list "# device nfet_01v8_lvt" "# w 1" "# l 0.15" "# section tt" "# temperature 27" \
        "# columns vgs vds vbs id"]
    for {set step 0} {$step <= 200} {incr step} {
        set vgs [expr {$step * 0.01}]
        lappend lines [format "%.4g 0.1 0 %.7e" $vgs [expr {$current * exp(($vgs - $threshold) / 0.04)}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Threshold extraction
test model-threshold-synthetic "a synthetic table gives back its set threshold" -body {
    set folder [scratch model-threshold]
    set table [::drainshift::model::table [synthetic_table [file join $folder table] 0.4237]]
    format %.4f [::drainshift::model::threshold $table 0.1 0]
} -result 0.4237

test model-threshold-above-sweep "a threshold just above the sweep's top fails" -body {
    set folder [scratch model-threshold-above]
    set table [::drainshift::model::table [synthetic_table [file join $folder table] 2.005]]
    ::drainshift::model::threshold $table 0.1 0
} -returnCodes error -match glob -result {the current never reaches * up to VGS 2 V}

test model-threshold-below-sweep "a threshold just below the sweep's bottom fails" -body {
    set folder [scratch model-threshold-below]
    set table [::drainshift::model::table [synthetic_table [file join $folder table] -0.005]]
    ::drainshift::model::threshold $table 0.1 0
} -returnCodes error -match glob -result {the current at the sweep's lowest VGS, 0 V, is already *}

test model-threshold-off-grid "a VDS that is not on the table's grid fails" -body {
    set folder [scratch model-threshold-grid]
    set table [::drainshift::model::table [synthetic_table [file join $folder table] 0.4]]
    ::drainshift::model::threshold $table 0.12 0
} -returnCodes error -match glob -result {*has no curve at VDS 0.12 V, VBS 0 V}

# Table inputs
test model-table-missing "a missing table fails" -body {
    ::drainshift::model::table [file join [scratch model-missing] none.table]
} -returnCodes error -match glob -result {*none.table does not exist}

test model-table-garbled "a table line that is not four numbers fails" -body {
    set folder [scratch model-garbled]
    set path [synthetic_table [file join $folder table] 0.4]
    set channel [open $path a]
    puts $channel "0.5 0.1 0 nan(0x1)"
    close $channel
    ::drainshift::model::table $path
} -returnCodes error -match glob -result {*line 208: 'nan(0x1)' is not a number}

test model-table-header "a table without its section fails" -body {
    set folder [scratch model-header]
    set path [file join $folder table]
    set channel [open $path w]
    puts $channel "# device nfet_01v8_lvt\n# w 1\n# l 0.15\n# temperature 27\n# columns vgs vds vbs id\n0 0.1 0 1e-12"
    close $channel
    ::drainshift::model::table $path
} -returnCodes error -match glob -result {*has no 'section' in its header}

test model-shifts-missing "the shift table fails when a corner's table is missing" -body {
    ::drainshift::report::shifts [scratch model-no-tables] {nfet_01v8_lvt 1 0.15}
} -returnCodes error -match glob -result {no table *tt_0*nfet_01v8_lvt_w1_l0.15.table; run drainshift characterise first}

# ngspice output
test model-wrdata-garbled "a garbled ngspice sweep fails" -body {
    ::drainshift::characterise::Rows [file join $cases wrdata_garbled.txt] {v-sweep v(d) i(vm1)}
} -returnCodes error -match glob -result {*line 3: '-nan(0x8000)' is not a number}

test model-wrdata-short "a sweep line with a missing field fails" -body {
    ::drainshift::characterise::Rows [file join $cases wrdata_short.txt] {v-sweep v(d) i(vm1)}
} -returnCodes error -match glob -result {*line 3: * has 2 fields}

test model-wrdata-columns "a sweep with other columns than the deck's fails" -body {
    ::drainshift::characterise::Rows [file join $cases wrdata_garbled.txt] {v-sweep v(d) i(vm1) i(vm2)}
} -returnCodes error -match glob -result {*has columns *}

test model-wrdata-missing "a sweep that ngspice did not write fails" -body {
    ::drainshift::characterise::Rows [file join $cases none.txt] {v-sweep v(d)}
} -returnCodes error -match glob -result {ngspice wrote no *none.txt}

test model-log-error "an error in an ngspice log fails the run" -body {
    set folder [scratch model-log]
    file copy [file join $cases ngspice_error.log] [file join $folder run.log]
    ::drainshift::runs::log $folder
} -returnCodes error -match glob -result {ngspice reported 'Error: unknown subckt:*}

test model-log-figure "a bench's count of errors is a figure, not an ngspice error" -body {
    set folder [scratch model-log-figure]
    set channel [open [file join $folder run.log] w]
    puts $channel "errors = 4\nextra_crossings = 0"
    close $channel
    string length [::drainshift::runs::log $folder]
} -result 31

test model-log-missing "a run without a log fails" -body {
    ::drainshift::runs::log [scratch model-no-log]
} -returnCodes error -match glob -result {no ngspice log in *}

test model-capacitance-short "a capacitance line with a missing value fails" -body {
    set folder [scratch model-capacitance]
    file copy [file join $cases capacitance_short.log] [file join $folder run.log]
    ::drainshift::characterise::Capacitances $folder 2
} -returnCodes error -match glob -result {*'drain_capacitance 0.1 7.1E-16' does not hold 2 capacitances}

test model-capacitance-absent "a run that printed no capacitance at a bias step fails" -body {
    set folder [scratch model-capacitance-absent]
    set channel [open [file join $folder run.log] w]
    puts $channel "drain_capacitance 0 7.0E-16"
    close $channel
    ::drainshift::characterise::Capacitances $folder 1
} -returnCodes error -match glob -result {*has no drain_capacitance line at VBS 0.1 V}

# Corner picks
test model-extremes-rising "the least and greatest are found with values rising" -body {
    ::drainshift::model::extremes {{tt 0} -0.0703 {ss 0} -0.0762 {ff 85} -0.0594}
} -result {{ss 0} {ff 85}}

test model-extremes-falling "the least and greatest are found with the same values in the other order" -body {
    ::drainshift::model::extremes {{ff 85} -0.0594 {ss 0} -0.0762 {tt 0} -0.0703}
} -result {{ss 0} {ff 85}}

test model-extremes-garbled "a value that is not a number fails the pick" -body {
    ::drainshift::model::extremes {{tt 0} -0.07 {ss 0} abc}
} -returnCodes error -result {the value at ss 0, 'abc', is not a number}

test model-extremes-empty "an empty pick fails" -body {
    ::drainshift::model::extremes {}
} -returnCodes error -result {no values to pick from}

# Second method
test model-agree-close "a second method within the band passes" -body {
    format %.2f [::drainshift::model::agree -0.0691 -0.0569]
} -result 1.21

test model-agree-double "a shift twice the second method's fails" -body {
    ::drainshift::model::agree -0.1138 -0.0569
} -returnCodes error -match glob -result {*ratio of 2.000, outside 0.7 to 1.4}

test model-agree-sign "a shift of the wrong sign fails" -body {
    ::drainshift::model::agree 0.0691 -0.0569
} -returnCodes error -match glob -result {*outside 0.7 to 1.4}

test model-extrapolated-linear "extrapolation at maximum gm finds the threshold of a linear-region square law" -body {
    # ID = 1e-4 ((VGS - 0.5) VDS - VDS^2/2) above 0.5 V, with a rounded knee
    set curve {}
    for {set step 0} {$step <= 200} {incr step} {
        set vgs [expr {$step * 0.01}]
        set drive [expr {$vgs - 0.5 > 0 ? ($vgs - 0.5) * 0.1 - 0.005 : 0}]
        set id [expr {$drive > 0 ? 1e-4 * $drive : 1e-12}]
        lappend curve $vgs [expr {$id + 1e-12}]
    }
    format %.3f [::drainshift::model::extrapolated $curve 0.1]
} -result 0.500

# Pelgrom fit
test model-pelgrom-synthetic "the fit gives back a known A from pair sigmas" -body {
    set sizes {}
    foreach size {{1 0.15} {1 0.5} {2 1}} {
        lassign $size w l
        lappend sizes [list $w $l [expr {sqrt(2.0) * 5.0e-3 / sqrt($w * $l)}]]
    }
    lassign [::drainshift::model::pelgrom $sizes] coefficient residual
    list [format %.4f [expr {$coefficient * 1e3}]] [format %.4f $residual]
} -result {5.0000 0.0000}

test model-pelgrom-two-sizes "a fit on two sizes fails" -body {
    ::drainshift::model::pelgrom {{1 0.15 0.02} {2 1 0.007}}
} -returnCodes error -result {the fit needs three or more sizes, not 2}

test model-pair-sigma "pair differences of plus and minus d give sigma d sqrt(n/(n-1))" -body {
    format %.6f [::drainshift::model::pair_sigma {0.51 0.50 0.50 0.51 0.51 0.50 0.50 0.51}]
} -result [format %.6f [expr {0.01 * sqrt(4.0 / 3.0)}]]

test model-samples-count "a sample file with fewer thresholds than its pairs fails" -body {
    set folder [scratch model-samples]
    set path [file join $folder short.samples]
    set channel [open $path w]
    puts $channel "# device pfet_01v8\n# w 1\n# l 0.15\n# section tt_mm\n# temperature 27\n# seed 1\n# pairs 2\n# columns vth\n0.5\n0.51\n0.49"
    close $channel
    ::drainshift::model::samples $path
} -returnCodes error -match glob -result {*holds 3 thresholds, not 2 x 2}

test model-kit-nokit "a kind that the kit does not know fails" -body {
    ::drainshift::model::kit_coefficient nokit_fet
} -returnCodes error -match glob -result {the kit gives no sw_mm_vth0_sky130_fd_pr__nokit_fet in *}

test model-kit-band "A 15 % from the kit passes just inside and fails just past" -body {
    list [catch {::drainshift::model::against_kit 6.27e-3 5.456e-3}] [catch {::drainshift::model::against_kit 6.28e-3 5.456e-3}] \
        [catch {::drainshift::model::against_kit 4.64e-3 5.456e-3}] [catch {::drainshift::model::against_kit 4.63e-3 5.456e-3}]
} -result {0 1 0 1}

# DR7 on the Monte Carlo samples of make, for every kind that sets an edge
# at VDDL 0.45 V and for the loads' kind
test model-dr7-pair-value "the pair's sigma taken as A fails against the kit and the device's passes, for each kind (DR7)" -body {
    set results {}
    foreach kind {nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        set sizes {}
        foreach size [::drainshift::characterise::sizes $kind] {
            lassign $size w l
            set path [file join $samples [::drainshift::characterise::name [list $kind $w $l]].samples]
            set sigma [::drainshift::model::pair_sigma [dict get [::drainshift::model::samples $path] values]]
            lappend sizes [list $w $l $sigma]
        }
        lassign [::drainshift::model::pelgrom $sizes] device
        set pair [expr {$device * sqrt(2.0)}]
        set kit [lindex [::drainshift::model::kit_coefficient $kind] 0]
        puts [format "  %s: A %.3f mV um as a device, %.3f as a pair, kit %.3f" $kind \
            [expr {$device * 1e3}] [expr {$pair * 1e3}] [expr {$kit * 1e3}]]
        lappend results [catch {::drainshift::model::against_kit $device $kit}] \
            [catch {::drainshift::model::against_kit $pair $kit}]
    }
    set results
} -result {0 1 0 1 0 1}

test model-pelgrom-input-pmos "the input PMOS's kind is fitted at sizes from its own finger, 1 x 0.35 um, within 15 % of the kit (DR17)" -body {
    set fit [dict get [::drainshift::report::pelgrom $samples] pfet_01v8_lvt]
    set finger [::drainshift::characterise::finger [dict get [::drainshift::record::read $default] devices MI1]]
    puts [format "  pfet_01v8_lvt: A %.3f mV um, kit %.3f mV um, %+.1f %%" [expr {[dict get $fit coefficient] * 1e3}] \
        [expr {[dict get $fit kit] * 1e3}] [expr {[dict get $fit error] * 100}]]
    list [lindex $finger 0] [expr {[lrange $finger 1 2] in [::drainshift::characterise::sizes pfet_01v8_lvt]}] \
        [llength [dict get $fit rows]] [expr {abs([dict get $fit error]) <= $::drainshift::model::kit_band}]
} -result {pfet_01v8_lvt 1 3 1}

test model-pelgrom-no-sizes "a kind without Monte Carlo sizes fails" -body {
    ::drainshift::characterise::sizes nokit_fet
} -returnCodes error -result {the Monte Carlo pairs give no sizes for nokit_fet}

# k from the tile's count of draws (DR8, DR17)
# By hand: Q(3.6) = 1.5911e-4 from a normal table, so (1 - Q)^N = 0.9 at
# N = ln(0.9) / ln(1 - 1.5911e-4) = 662.1. N = 640 needs Q = 1 - 0.9^(1/640)
# = 1.6461e-4, which the table puts at k = 3.591.
test model-tail-hand "the normal tail gives the table's values on both sides of the switch from series to fraction at k = 4" -body {
    lmap k {0 1 3.6 3.999 4.001 6} {format %.5g [::drainshift::model::tail $k]}
} -result {0.5 0.15866 0.00015911 3.1805e-05 3.1538e-05 9.8659e-10}

test model-tail-garbled "a k that is not a number fails the tail" -body {
    ::drainshift::model::tail 3.6V
} -returnCodes error -result {k must be a number, not '3.6V'}

test model-k-hand "640 draws give k = 3.591, as by hand, and the odds come back as 0.9" -body {
    set k [::drainshift::model::sigma_multiple 640]
    list [format %.3f $k] [format %.9f [expr {(1 - [::drainshift::model::tail $k]) ** 640}]]
} -result {3.591 0.900000000}

test model-k-step "662 draws give k just below 3.6 and 663 just above" -body {
    list [expr {[::drainshift::model::sigma_multiple 662] < 3.6}] [expr {[::drainshift::model::sigma_multiple 663] > 3.6}]
} -result {1 1}

test model-k-garbled "a count of draws of zero, below zero, in part or not a number fails" -body {
    lmap draws {0 -640 640.5 six {}} {
        catch {::drainshift::model::sigma_multiple $draws} message
        string match "the count of draws must be a whole number of at least 1, not '*'" $message
    }
} -result {1 1 1 1 1}

test model-k-bound "a count whose k lies past the bisection's bound fails" -body {
    ::drainshift::model::sigma_multiple 100000000000000000000000000
} -returnCodes error -result {k for 100000000000000000000000000 draws at odds 0.9 lies outside 0.0 to 10.0}

# Drive fit
test model-power-fit-synthetic "the power-law fit gives back a known alpha and VT" -body {
    set curve {}
    for {set step 0} {$step <= 200} {incr step} {
        set vgs [expr {$step * 0.01}]
        lappend curve $vgs [expr {$vgs > 0.15 ? 2e-4 * ($vgs - 0.15) ** 1.6 : 1e-15}]
    }
    set fit [::drainshift::model::power_fit $curve 0.35 0.55]
    list [format %.3f [dict get $fit alpha]] [format %.3f [dict get $fit vt]]
} -result {1.600 0.150}

test model-power-fit-unbracketed "a fit whose best VT lies at the end of its search fails" -body {
    # A pure exponential wants VT without bound below the window
    set curve {}
    for {set step 0} {$step <= 200} {incr step} {
        set vgs [expr {$step * 0.01}]
        lappend curve $vgs [expr {1e-9 * exp($vgs / 0.04)}]
    }
    ::drainshift::model::power_fit $curve 0.35 0.55
} -returnCodes error -match glob -result {the best VT, * lies at the end of the search}

test model-dr3-drive "the free fit gives Veff > 0 and gm/ID within 10 % at fs, 0 C, 0.45 V, where a fixed threshold gives Veff < 0 (DR3)" -body {
    set record [::drainshift::record::read $default]
    set fits [::drainshift::report::pelgrom $samples]
    set drive [::drainshift::report::drive $record $tables $fits]
    puts [format "  Veff %.1f mV, gm/ID %.2f against %.2f /V, fixed-threshold Veff %.1f mV, factor %.4f against %.4f" \
        [expr {[dict get $drive veff] * 1e3}] [dict get $drive fit_gm] [dict get $drive table_gm] \
        [expr {[dict get $drive fixed_veff] * 1e3}] [dict get $drive fit_factor] [dict get $drive table_factor]]
    list [expr {[dict get $drive veff] > 0}] [expr {abs([dict get $drive gm_error]) <= 0.10}] \
        [expr {[dict get $drive fixed_veff] < 0}] [expr {abs([dict get $drive factor_error]) <= 0.05}]
} -result {1 1 1 1}

test model-factor-band "a current factor just past 5 % of the table's fails" -body {
    list [catch {::drainshift::model::within 0.7030 0.6700 0.05 factor}] [catch {::drainshift::model::within 0.7040 0.6700 0.05 factor}]
} -result {0 1}

# Second simulation of two table points
# An operating point with the devices in their real orientation, PMOS
# source on 1.8 V, checks the tables' magnitudes, sense and body bias.
test model-table-second-simulation "two table points agree with an independent operating point within 1 %" -body {
    set folder [scratch model-second]
    set pulldown [::drainshift::characterise::finger [dict get [::drainshift::record::read $default] devices MN1]]
    set deck [list \
        "* table points by operating point" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        "Vtop top 0 1.8" \
        "Vpg pg 0 0.6" \
        "Vpd pd 0 0.9" \
        "Xp pd pg top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 [::drainshift::characterise::Geometry 1]" \
        "Vng ng 0 0.45" \
        "Vnd nd 0 1.4" \
        "Vnb nb 0 0.4" \
        "Xn nd ng 0 nb sky130_fd_pr__nfet_01v8_lvt w=[lindex $pulldown 1] l=[lindex $pulldown 2] [::drainshift::characterise::Geometry [lindex $pulldown 1]]" \
        ".control" "set num_threads=1" "op" "print i(vpd) i(vnd)" ".endc" ".end"]
    puts "  second simulation: ngspice operating point at tt 27 C"
    set output [spice $folder $deck]
    # Take magnitudes, since the two sources see the currents in opposite senses
    regexp -line {^i\(vpd\)\s+=\s+(\S+)} $output -> pmos
    regexp -line {^i\(vnd\)\s+=\s+(\S+)} $output -> nmos
    set pmos [expr {abs($pmos)}]
    set nmos [expr {abs($nmos)}]

    set ptable [::drainshift::model::table [file join $tables tt_27 pfet_01v8_w1_l0.15.table]]
    set ntable [::drainshift::model::table [::drainshift::characterise::table_path $tables tt 27 $pulldown]]
    set pfound [::drainshift::model::current [::drainshift::model::curve $ptable 0.9 0] 1.2]
    set nfound [::drainshift::model::current [::drainshift::model::curve $ntable 1.4 0.4] 0.45]
    puts [format "  pfet_01v8: %.4g A by operating point, %.4g A from the table" $pmos $pfound]
    puts [format "  nfet_01v8_lvt at VBS 0.4 V: %.4g A by operating point, %.4g A from the table" $nmos $nfound]
    list [expr {abs($pfound / $pmos - 1) < 0.01}] [expr {abs($nfound / $nmos - 1) < 0.01}]
} -result {1 1}

# Command line
test model-vth-command "drainshift vth prints every corner and the second method" -body {
    lassign [drainshift vth $default] code output
    list $code [regexp -all -line {^(tt|ss|ff|sf|fs)\s+(0|27|85)\s} $output] [regexp {second method at tt 27 C} $output]
} -result {0 15 1}

test model-vth-no-tables "drainshift vth fails without tables" -body {
    lassign [drainshift vth $default -tables [scratch model-vth-empty]] code output
    list $code [regexp {run drainshift characterise first} $output]
} -result {1 1}

cleanupTests
