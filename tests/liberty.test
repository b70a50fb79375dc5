# Liberty characteriser: measurements, tables and the built libraries

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sized [file join $root build shifter record.tcl]
set record [::drainshift::record::read $sized]
set limits [file join $root signoff shifter_lib.limits.toml]
set typical [::drainshift::liberty::corner [::drainshift::liberty::corners $limits] tt]
dict set typical vbb [dict get $record vbb]

# Stand-in values: delays in s, capacitances in F, resistances in ohm
set standin {
    vddl 0.5 rise_delay 4n fall_delay 9n late_rise_delay 4n late_fall_delay 9n
    delay_switch 1 offset 0 offset_start 0 offset_width 1n vddl_threshold 0
    input_capacitance 3f charge_capacitance 50f
    supply_low_resistance 1e9 supply_high_resistance 4e8
}

# Write the stand-in cell with its values into a folder and return its path
proc standin_netlist {folder values} {
    global cases
    set lines {}
    dict for {name value} $values {
        lappend lines ".param $name = $value"
    }
    foreach file {standin_follower.sp standin_liberty.sp} {
        set channel [open [file join $cases $file] r]
        lappend lines [read $channel]
        close $channel
    }
    set path [file join $folder cell.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Run one grid point and the leakage decks on the stand-in, and return
# the point's figures and the leakage
# Tests that ask for the same point and values share one run.
proc standin_point {name transition load values} {
    global typical standin_runs
    set key [list $transition $load $values]
    if {[info exists standin_runs] && [dict exists $standin_runs $key]} {
        puts "  $name: the stand-in's run at $transition ns, $load fF again"
        return [dict get $standin_runs $key]
    }
    set folder [scratch liberty_$name]
    set netlist [standin_netlist $folder $values]
    set order [::drainshift::liberty::Ports [::drainshift::sizer::Text $netlist netlist] shifter]
    set point [::drainshift::characterise::Deck [file join $folder point] \
        [::drainshift::liberty::deck $netlist shifter $order $typical $transition $load]]
    set leakage [::drainshift::characterise::Deck [file join $folder leakage] \
        [::drainshift::liberty::leakage_deck $netlist shifter $order $typical]]
    puts "  $name: ngspice on the stand-in at $transition ns, $load fF"
    ::drainshift::runs::parallel [list $point $leakage] 2 "  $name"
    set power [::drainshift::liberty::leakage $leakage $typical]
    set result [list [::drainshift::liberty::point $point $typical $transition $load $power] $power]
    dict set standin_runs $key $result
    return $result
}

# Return whether a value lies within a share of the expected one
proc near {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# Stand-in's edges
# The follower's output is A's ramp scaled to VDDH, so each output
# transition equals the input's, and each delay is the follower's own.
test liberty-standin-edges {delays and transitions of the stand-in, both edges} -body {
    lassign [standin_point edges 2 10 $standin] figures
    dict with figures {}
    puts [format "    cell_rise %.4f ns, cell_fall %.4f ns, rise_transition %.4f ns, fall_transition %.4f ns" \
        $cell_rise $cell_fall $rise_transition $fall_transition]
    list [near $cell_rise 4 0.01] [near $cell_fall 9 0.01] [near $rise_transition 2 0.02] [near $fall_transition 2 0.02]
} -result {1 1 1 1}

# Stand-in's energy, capacitance and leakage
# Each rise draws 50 fF x 1.8^2 = 162 fJ from VDDH, of which the 10 fF
# load's 32.4 fJ is taken off. The leakage is 1.8^2 / R in each state.
# The characteriser changes state at the output's crossing and the stand-in
# at the input's, so each edge keeps the leakage difference over its delay.
test liberty-standin-energy {internal energy of each edge on the stand-in} -body {
    lassign [standin_point energy 2 10 $standin] figures power
    lassign $power low high
    set difference [expr {($high - $low) * 1e15}]
    set rise [expr {(50 - 10) * 1.8 * 1.8 + $difference * 4e-9}]
    set fall [expr {-$difference * 9e-9}]
    puts [format "    rise_power %.3f fJ against %.3f fJ, fall_power %.4f fJ against %.4f fJ" \
        [dict get $figures rise_power] $rise [dict get $figures fall_power] $fall]
    list [near [dict get $figures rise_power] $rise 0.01] [expr {abs([dict get $figures fall_power] - $fall) < 0.5}]
} -result {1 1}

test liberty-standin-capacitance {A's capacitance on both edges of the stand-in} -body {
    lassign [standin_point capacitance 2 10 $standin] figures
    puts [format "    rise_capacitance %.4f fF, fall_capacitance %.4f fF against 3 fF" \
        [dict get $figures rise_capacitance] [dict get $figures fall_capacitance]]
    list [near [dict get $figures rise_capacitance] 3 0.02] [near [dict get $figures fall_capacitance] 3 0.02]
} -result {1 1}

test liberty-standin-leakage {leakage of each state, with the two states' resistors in both orders} -body {
    lassign [standin_point leakage_order 2 10 $standin] figures first
    lassign [standin_point leakage_swapped 2 10 \
        [dict merge $standin {supply_low_resistance 4e8 supply_high_resistance 1e9}]] figures second
    set low [expr {1.8 * 1.8 / 1e9}]
    set high [expr {1.8 * 1.8 / 4e8}]
    puts "    A low, A high: $first W, then swapped $second W"
    list [near [lindex $first 0] $low 0.01] [near [lindex $first 1] $high 0.01] \
        [near [lindex $second 0] $high 0.01] [near [lindex $second 1] $low 0.01]
} -result {1 1 1 1}

# Runs that must fail with the point named
# The follower holds Y low while VDDL is below vddl_threshold.
test liberty-never-crosses {a point whose output never crosses fails and names the point} -body {
    set folder [scratch liberty_never_crosses]
    set netlist [standin_netlist $folder [dict merge $standin {vddl_threshold 1}]]
    set order [::drainshift::liberty::Ports [::drainshift::sizer::Text $netlist netlist] shifter]
    set run [::drainshift::characterise::Deck [file join $folder point] \
        [::drainshift::liberty::deck $netlist shifter $order $typical 2 10]]
    ::drainshift::runs::parallel [list $run] 1 "  never_crosses"
    ::drainshift::liberty::point $run $typical 2 10 {1e-9 1e-9}
} -returnCodes error -match glob -result {tt, transition 2 ns, load 10 fF: ngspice reported 'Error: measure  cell_rise  trig(TARG) : out of interval'*}

test liberty-missing-output {a point without an ngspice output fails and names the point} -body {
    set folder [scratch liberty_missing]
    ::drainshift::liberty::point $folder $typical 3 20 {1e-9 1e-9}
} -returnCodes error -match glob -result {tt, transition 3 ns, load 20 fF: no ngspice log in *}

test liberty-garbled-output {a garbled figure fails and names the point} -body {
    set folder [scratch liberty_garbled]
    file copy [file join $cases liberty_garbled.log] [file join $folder run.log]
    ::drainshift::liberty::point $folder $typical 3 20 {1e-9 1e-9}
} -returnCodes error -match glob -result {tt, transition 3 ns, load 20 fF: */run.log gives no figure cell_fall}

# Write the garbled case with its garbled figure mended and other changes made
proc mended {name changes} {
    global cases
    set folder [scratch $name]
    set channel [open [file join $cases liberty_garbled.log] r]
    set text [string map [concat {1.05121e-0x8 1.05121e-8} $changes] [read $channel]]
    close $channel
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test liberty-level-short {an output just short of VDDH at the end of the rise fails} -body {
    ::drainshift::liberty::point [mended liberty_level_short {{rise_level = 1.8} {rise_level = 1.619}}] \
        $typical 3 20 {1e-9 1e-9}
} -returnCodes error -result {tt, transition 3 ns, load 20 fF: Y is at 1.619 V at the end of the rise, not at VDDH}

test liberty-level-within {an output just within 10 % of VDDH at the end of the rise passes} -body {
    set figures [::drainshift::liberty::point [mended liberty_level_within {{rise_level = 1.8} {rise_level = 1.621}}] \
        $typical 3 20 {1e-9 1e-9}]
    format %.4f [dict get $figures cell_fall]
} -result 10.5121

test liberty-stopped-early {a transient that stops before the end fails} -body {
    ::drainshift::liberty::point [mended liberty_stopped {{last = 6.2E-07} {last = 6.19E-07}}] \
        $typical 3 20 {1e-9 1e-9}
} -returnCodes error -match glob -result {tt, transition 3 ns, load 20 fF: the transient stopped at 6.19E-07 s*}

test liberty-figure-missing {a run that stops short of a figure fails and names the point} -body {
    ::drainshift::liberty::point [mended liberty_short {{last = 6.2E-07} {}}] $typical 3 20 {1e-9 1e-9}
} -returnCodes error -match glob -result {tt, transition 3 ns, load 20 fF: */run.log gives no figure last}

test liberty-leakage-negative {supplies that give power back are no leakage} -body {
    set folder [scratch liberty_negative]
    set channel [open [file join $folder run.log] w]
    puts $channel "low_power = 2e-09\nlow_level = 0\nhigh_power = -1e-10\nhigh_level = 1.8"
    close $channel
    ::drainshift::liberty::leakage $folder $typical
} -returnCodes error -match glob -result {*is not a leakage}

# Table writer
set points {
    {10 20 7} {0.5 20 3} {10 5 6} {0.5 5 1} {2 5 4} {2 20 5}
}
set expected {{0.5 2.0 10.0} {5.0 20.0} {{1 3} {4 5} {6 7}}}

test liberty-table-order {axes come out in order from points given out of order} -body {
    ::drainshift::liberty::table $points
} -result $expected

test liberty-table-reversed {axes come out in order from points given in reverse} -body {
    ::drainshift::liberty::table [lreverse $points]
} -result $expected

test liberty-table-missing {a grid with a point missing is refused} -body {
    ::drainshift::liberty::table [lrange $points 1 end]
} -returnCodes error -result {the table lacks the point 10.0 ns, 20.0 fF}

test liberty-table-twice {a point given twice is refused} -body {
    ::drainshift::liberty::table [concat $points {{2 5 9}}]
} -returnCodes error -result {the table is given the point 2 ns, 5 fF twice}

test liberty-table-garbled {a point that is not a number is refused} -body {
    ::drainshift::liberty::table [concat [lrange $points 0 end-1] {{2 20 x5}}]
} -returnCodes error -match glob -result {*holds 'x5', which is not a number}

# Lookup between and outside grid points
# The values are 1 + 2 t + 3 c + t c, which bilinear interpolation gives exactly.
set bilinear {}
foreach t {0.5 2 10} {
    foreach c {5 20} {
        lappend bilinear [list $t $c [expr {1 + 2 * $t + 3 * $c + $t * $c}]]
    }
}
set grid [::drainshift::liberty::table $bilinear]

test liberty-lookup-between {a value between grid points is interpolated} -body {
    format %.6f [::drainshift::liberty::lookup $grid 6 12.5]
} -result [format %.6f [expr {1 + 12 + 37.5 + 75}]]

test liberty-lookup-edge {the grid's last points are inside the range} -body {
    format %.6f [::drainshift::liberty::lookup $grid 10 20]
} -result [format %.6f [expr {1 + 20 + 60 + 200}]]

test liberty-lookup-above {a transition just above the grid is refused} -body {
    ::drainshift::liberty::lookup $grid 10.001 12
} -returnCodes error -result {the transition 10.001 lies outside the measured range 0.5 to 10.0}

test liberty-lookup-below {a load just below the grid is refused} -body {
    ::drainshift::liberty::lookup $grid 3 4.999
} -returnCodes error -result {the load 4.999 lies outside the measured range 5.0 to 20.0}

# Worst error between grid points, found with the larger error first and last
set tables [dict create cell_rise $grid cell_fall $grid rise_transition $grid fall_transition $grid]
proc centre {t c rise} {
    set exact [expr {1 + 2 * $t + 3 * $c + $t * $c}]
    return [list $t $c [dict create cell_rise $rise cell_fall $exact rise_transition $exact fall_transition $exact]]
}
set small [centre 1 10 [expr {(1 + 2 + 30 + 10) * 1.02}]]
set large [centre 6 10 [expr {(1 + 12 + 30 + 60) * 0.95}]]

test liberty-worst-first {the larger error is found when it comes first} -body {
    set worst [::drainshift::liberty::worst $tables [list $large $small]]
    list [dict get $worst quantity] [dict get $worst transition] [format %.4f [dict get $worst error]]
} -result {cell_rise 6 0.0526}

test liberty-worst-last {the larger error is found when it comes last} -body {
    set worst [::drainshift::liberty::worst $tables [list $small $large]]
    list [dict get $worst quantity] [dict get $worst transition] [format %.4f [dict get $worst error]]
} -result {cell_rise 6 0.0526}

test liberty-judge-past {an error just past 5 % fails} -body {
    ::drainshift::liberty::judge [dict create corner $typical worst \
        {error 0.0501 quantity cell_fall transition 3 load 20 read 1.0501 simulated 1}]
} -returnCodes error -match glob -result {tt: cell_fall read from the tables at 3 ns, 20 fF*past 5 %}

test liberty-judge-within {an error just within 5 % passes} -body {
    ::drainshift::liberty::judge [dict create corner $typical worst \
        {error 0.0499 quantity cell_fall transition 3 load 20 read 1.0499 simulated 1}]
} -result {}

# Grid axes
test liberty-axis-one {a grid axis of one value is refused} -body {
    ::drainshift::liberty::axis {20} load
} -returnCodes error -result {the grid needs at least two loads, not '20'}

test liberty-axis-falling {a grid axis out of order is refused} -body {
    ::drainshift::liberty::axis {2 10 5} transition
} -returnCodes error -result {the transitions must be rising numbers above zero, not '2 10 5'}

test liberty-axis-garbled {a grid axis with a word is refused} -body {
    ::drainshift::liberty::axis {2 1O 20} load
} -returnCodes error -result {the loads must be rising numbers above zero, not '2 1O 20'}

test liberty-grid-no-load {a grid without the record's load is refused before any run} -body {
    ::drainshift::liberty::characterise $record [file join $cases liberty_garbled.log] $typical \
        [scratch liberty_no_load] 1 {0.05 2} {2 10 40}
} -returnCodes error -result {the loads 2, 10, 40 fF do not hold the record's load of 2e-14 F}

test liberty-centres {each step of either axis is checked once between its points} -body {
    ::drainshift::liberty::centres {1 3 5} {2 10 20 40}
} -result {{2.0 15.0} {4.0 15.0} {2.0 6.0} {2.0 30.0}}

# Command line
test liberty-command-no-corner {the command needs a corner} -body {
    drainshift liberty $sized
} -result {1 {drainshift: liberty needs -corner NAME}}

test liberty-command-no-load {the command refuses a grid without the record's load and writes nothing} -body {
    set folder [scratch liberty_command]
    set result [drainshift liberty $sized -corner tt -extracted [file join $root build lib extracted shifter.spice] \
        -loads {2 10 40} -out [file join $folder tt.lib]]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end] [file exists [file join $folder tt.lib]]
} -result {1 {drainshift: the loads 2, 10, 40 fF do not hold the record's load of 2e-14 F} 0}

# Area from the GDS
test liberty-area-missing {a missing GDS is refused} -body {
    ::drainshift::liberty::area [file join [scratch liberty_area] shifter.gds] shifter
} -returnCodes error -match glob -result {no GDS */liberty_area/shifter.gds beside the extracted netlist}

test liberty-area-other-cell {a GDS whose top cell is another is refused} -body {
    ::drainshift::liberty::area [file join $root build lib extracted shifter.gds] other
} -returnCodes error -match glob -result {the top cell of * is shifter, not other}

test liberty-area-garbled {a file that is no GDS is refused} -body {
    set path [file join [scratch liberty_area_garbled] shifter.gds]
    file copy [file join $cases liberty_garbled.log] $path
    ::drainshift::liberty::area $path shifter
} -returnCodes error -match glob -result {KLayout gave no area of *}

# Corners and ports
test liberty-corner-unknown {a corner that the limits do not name is refused} -body {
    ::drainshift::liberty::corner [::drainshift::liberty::corners $limits] nokit
} -returnCodes error -result {no corner nokit; the limits give tt, ss, ff}

test liberty-corner-no-vddl {a corner without its VDDL is refused} -body {
    ::drainshift::liberty::corners [file join $cases lib_limits_no_vddl.toml]
} -returnCodes error -match glob -result {the corner ss of * gives no vddl in its params}

test liberty-ports-missing {a netlist that lacks a port is refused} -body {
    ::drainshift::liberty::Ports ".subckt shifter A Y VDDL VDDH VSS\n.ends" shifter
} -returnCodes error -result {the subcircuit shifter has ports A Y VDDL VDDH VSS, not A Y VDDL VDDH VBB VSS}

# Built library at tt against the benches
# The delay, static and energy benches run on the netlist that the library
# was characterised from, at the library's tt corner with a 20 fF load.
set library [file join $root build lib tt shifter.lib]
set extracted [file join $root build lib extracted shifter.spice]

# Read one table of the built library
proc library_table {name} {
    global library
    return [::drainshift::liberty::read_table [::drainshift::sizer::Text $library library] $name]
}

# Read the leakage of one state of the built library in W
proc library_leakage {when} {
    global library
    set text [::drainshift::sizer::Text $library library]
    if {![regexp "when : \"$when\";\\s*value : (\\S+);" $text -> value]} {
        error "$library gives no leakage when $when"
    }
    return [expr {$value * 1e-9}]
}

# Run the delay, static and energy benches once, and return their figures
proc bench_figures {} {
    global root record extracted bench_cache
    if {[info exists bench_cache]} {
        return $bench_cache
    }
    set folder [file normalize [scratch liberty_benches]]
    ::drainshift::check::cell $record $folder $extracted
    set runs {}
    foreach name {delay static energy} {
        lappend runs [::drainshift::characterise::Deck [file join $folder $name] \
            [::drainshift::check::bench $name $folder tt 27 {vdd 1.8 vddl 0.5 cload 20e-15}]]
    }
    puts "  benches: delay, static and energy at tt, 27 C on [file tail $extracted]"
    ::drainshift::runs::parallel $runs 3 "  benches"
    set bench_cache [dict merge \
        [::drainshift::check::figures [lindex $runs 0] {tplh_ns tphl_ns}] \
        [::drainshift::check::figures [lindex $runs 1] {iddh_low_na iddh_high_na ibb_low_na ibb_high_na iddl_low_na iddl_high_na}] \
        [::drainshift::check::figures [lindex $runs 2] {pair_fj}]]
    return $bench_cache
}

# The delay bench's 1 ns edges are 0.6 ns from 20 to 80 %.
test liberty-delay-bench {each edge's Liberty delay at tt, 20 fF against the delay bench} -body {
    set figures [bench_figures]
    set rise [::drainshift::liberty::lookup [library_table cell_rise] 0.6 20]
    set fall [::drainshift::liberty::lookup [library_table cell_fall] 0.6 20]
    puts [format "    rise %.3f ns in Liberty, %.3f ns in the delay bench; fall %.3f ns, %.3f ns" \
        $rise [dict get $figures tplh_ns] $fall [dict get $figures tphl_ns]]
    list [near $rise [dict get $figures tplh_ns] 0.05] [near $fall [dict get $figures tphl_ns] 0.05]
} -result {1 1}

# Each state's leakage is VDDH, VDDL and VBB times their static currents.
test liberty-leakage-static {leakage of each state at tt against the static bench} -body {
    set figures [bench_figures]
    dict with figures {}
    set low [expr {(1.8 * $iddh_low_na + 0.5 * $iddl_low_na + 0.4 * $ibb_low_na) * 1e-9}]
    set high [expr {(1.8 * $iddh_high_na + 0.5 * $iddl_high_na + 0.4 * $ibb_high_na) * 1e-9}]
    puts [format "    A low %.4g nW in Liberty, %.4g nW from the static bench; A high %.4g nW, %.4g nW" \
        [expr {[library_leakage !A] * 1e9}] [expr {$low * 1e9}] [expr {[library_leakage A] * 1e9}] [expr {$high * 1e9}]]
    list [near [library_leakage !A] $low 0.05] [near [library_leakage A] $high 0.05]
} -result {1 1}

# The energy bench's pair is both internal energies, the load's C x VDDH^2
# and 100 ns of each state's leakage.
test liberty-energy-bench {internal energy of both edges at tt, 20 fF against the energy bench} -body {
    set figures [bench_figures]
    set internal [expr {[::drainshift::liberty::lookup [library_table rise_power] 0.6 20] \
        + [::drainshift::liberty::lookup [library_table fall_power] 0.6 20]}]
    set leakage [expr {([library_leakage !A] + [library_leakage A]) * 100e-9 * 1e15}]
    set pair [expr {$internal + 20 * 1.8 * 1.8 + $leakage}]
    puts [format "    %.2f fJ internal + %.2f fJ load + %.2f fJ leakage = %.2f fJ against the bench's %.2f fJ" \
        $internal [expr {20 * 1.8 * 1.8}] $leakage $pair [dict get $figures pair_fj]]
    near $pair [dict get $figures pair_fj] 0.05
} -result 1

cleanupTests
