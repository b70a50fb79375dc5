# Bench measurement tests on ideal stand-in cells

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] stand_in.tcl]

# delay
test bench-delay-set "the delay bench returns the stand-in's rise and fall delays within 1 %" -body {
    set found [figures [bench delay_set delay delay rise_delay 12n fall_delay 27n late_rise_delay 12n late_fall_delay 27n]]
    list [near $found tplh_ns 12 0.01] [near $found tphl_ns 27 0.01]
} -result {ok ok}

test bench-delay-falls-slower "falls slower than rises give each edge its own delay" -body {
    set found [figures [bench delay_swap delay delay rise_delay 27n fall_delay 12n late_rise_delay 27n late_fall_delay 12n]]
    list [near $found tplh_ns 27 0.01] [near $found tphl_ns 12 0.01]
} -result {ok ok}

test bench-delay-rise-later-slower "the slower second rise is printed" -body {
    set found [figures [bench delay_rise_late delay delay rise_delay 10n late_rise_delay 30n]]
    list [near $found tplh_ns 30 0.01] [near $found tphl_ns 10 0.01]
} -result {ok ok}

test bench-delay-rise-earlier-slower "the slower first rise is printed" -body {
    set found [figures [bench delay_rise_early delay delay rise_delay 30n late_rise_delay 10n]]
    list [near $found tplh_ns 30 0.01] [near $found tphl_ns 10 0.01]
} -result {ok ok}

test bench-delay-fall-later-slower "the slower second fall is printed" -body {
    set found [figures [bench delay_fall_late delay delay fall_delay 10n late_fall_delay 30n]]
    list [near $found tplh_ns 10 0.01] [near $found tphl_ns 30 0.01]
} -result {ok ok}

test bench-delay-fall-earlier-slower "the slower first fall is printed" -body {
    set found [figures [bench delay_fall_early delay delay fall_delay 30n late_fall_delay 10n]]
    list [near $found tplh_ns 10 0.01] [near $found tphl_ns 30 0.01]
} -result {ok ok}

# Node-by-node split of the falling edge
# The delay check's split deck runs on a stand-in whose inner nodes follow
# the input through their own delays. Each node's level is set at the
# middle of its swing, so each share is the difference of two delays.
proc split_run {case args} {
    global root cases defaults
    set folder [file normalize [scratch bench_$case]]
    set parameters [dict merge $defaults {abar_delay 3n right_delay 11n left_delay 14n left_gain 1} \
        {rise_delay 10n fall_delay 20n late_rise_delay 10n late_fall_delay 20n} $args]
    file mkdir [file join $folder build shifter]
    set channel [open [file join $folder build shifter shifter.spice] w]
    foreach file {standin_follower.sp standin_split.sp} {
        set source [open [file join $cases $file] r]
        puts $channel [read $source]
        close $source
    }
    close $channel
    set channel [open [file join $folder build shifter operating_point.spice] w]
    puts $channel ".param vbb = 0.4"
    close $channel
    set deck [::drainshift::check::split_deck $folder tt 27 $parameters 0.25 0.9]
    ::drainshift::characterise::Deck [file join $folder run] $deck
    puts "  $case: ngspice on the split deck with standin_split.sp"
    ::drainshift::runs::parallel [list [file join $folder run]] 1 split
    return [file join $folder run]
}

test bench-split-shares "the split deck gives each node's share as the stand-in's delays set it, within 1 %" -body {
    set figures [::drainshift::check::figures [split_run split_shares] {abar_ns right_ns left_ns y_ns}]
    puts "    $figures"
    list [near $figures abar_ns 3 0.01] [near $figures right_ns 8 0.01] [near $figures left_ns 3 0.01] [near $figures y_ns 6 0.01]
} -result {ok ok ok ok}

test bench-split-order "shares of unequal size in the other order come out in that order" -body {
    set figures [::drainshift::check::figures [split_run split_order abar_delay 6n right_delay 8n left_delay 17n] {abar_ns right_ns left_ns y_ns}]
    puts "    $figures"
    list [near $figures abar_ns 6 0.01] [near $figures right_ns 2 0.01] [near $figures left_ns 9 0.01] [near $figures y_ns 3 0.01]
} -result {ok ok ok ok}

test bench-split-no-crossing "a node that never crosses its level fails the run, naming the node" -body {
    ::drainshift::check::figures [split_run split_stuck left_gain 0] {abar_ns right_ns left_ns y_ns}
} -returnCodes error -match glob -result {ngspice reported 'Error: measure  node_left *}

# The output rises at 410.5 ns, dips below VDDH/2 from 415.5 ns and comes
# back at 421.5 ns, so the first rise is timed from 400.5 ns to 421.5 ns.
test bench-delay-last-crossing "an edge that switches, falls back and switches again is timed to its last crossing" -body {
    set found [figures [bench delay_glitch delay delay offset 0.8 offset_start 415n offset_width 5n]]
    list [near $found tplh_ns 21 0.01] [near $found tphl_ns 10 0.01]
} -result {ok ok}

# With a 250 ns rise delay and a 10 ns fall delay the two copies are never
# high together, so the output never rises.
test bench-delay-no-crossing "an edge with no output crossing prints no figure" -body {
    set output [bench delay_none delay delay rise_delay 250n late_rise_delay 250n]
    list [printed [figures $output] {tplh_ns tphl_ns}] [regexp {no output crossing} $output]
} -result {{} 1}

test bench-delay-stuck "an output that never converts prints no figure" -body {
    printed [figures [bench delay_stuck delay delay vddl_threshold 0.7]] {tplh_ns tphl_ns}
} -result {}

# convert
test bench-convert-clean "a clean follower converts with no error and its slower edge" -body {
    set found [figures [bench convert_clean convert delay rise_delay 12n fall_delay 27n late_rise_delay 12n late_fall_delay 27n]]
    list [dict get $found errors] [dict get $found extra_crossings] [near $found slowest_edge_ns 27 0.01]
} -result {0 0 ok}

# Bit 5 (1200 to 1400 ns) is high. The offset covers its end.
test bench-convert-high-past "a high level just past 10 % of VDDH off its rail counts one error" -body {
    set found [figures [bench convert_high_past convert delay offset 0.105 offset_start 1250n offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 0}

test bench-convert-high-inside "a high level just inside 10 % of VDDH counts none" -body {
    set found [figures [bench convert_high_inside convert delay offset 0.095 offset_start 1250n offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {0 0}

# Bit 3 (800 to 1000 ns) is low. A negative offset lifts the output.
test bench-convert-low-past "a low level just past 10 % of VDDH off its rail counts one error" -body {
    set found [figures [bench convert_low_past convert delay offset -0.105 offset_start 850n offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 0}

test bench-convert-low-inside "a low level just inside 10 % of VDDH counts none" -body {
    set found [figures [bench convert_low_inside convert delay offset -0.095 offset_start 850n offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {0 0}

test bench-convert-glitch "a glitch inside a held bit counts as an extra crossing" -body {
    set found [figures [bench convert_glitch convert delay offset 0.8 offset_start 1300n offset_width 5n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 1}

test bench-convert-early-stop "a transient that stops early prints no figure" -body {
    set output [bench convert_abort convert abort abort_time 1000n]
    list [printed [figures $output] {errors extra_crossings slowest_edge_ns}] [regexp {transient stopped} $output]
} -result {{} 1}

# static
# 1.8 V over 1 Gohm is 1.8 nA, and 0.4 V over 2 Gohm is 0.2 nA.
test bench-static-high-larger "held currents come back within 1 % when the high state leaks more" -body {
    set found [figures [bench static_high static leakage supply_high_resistance 1e9 supply_low_resistance 3e9 body_high_resistance 2e9 body_low_resistance 4e9]]
    list [near $found iddh_high_na 1.8 0.01] [near $found iddh_low_na 0.6 0.01] [near $found ibb_high_na 0.2 0.01] [near $found ibb_low_na 0.1 0.01]
} -result {ok ok ok ok}

# 0.5 V over 1 Gohm is 0.5 nA from VDDL in both states.
test bench-static-core "the VDDL current comes back within 1 % in both states" -body {
    set found [figures [bench static_core static leakage core_resistance 1e9]]
    list [near $found iddl_low_na 0.5 0.01] [near $found iddl_high_na 0.5 0.01]
} -result {ok ok}

test bench-static-low-larger "held currents come back within 1 % when the low state leaks more" -body {
    set found [figures [bench static_low static leakage supply_high_resistance 3e9 supply_low_resistance 1e9 body_high_resistance 4e9 body_low_resistance 2e9]]
    list [near $found iddh_high_na 0.6 0.01] [near $found iddh_low_na 1.8 0.01] [near $found ibb_high_na 0.1 0.01] [near $found ibb_low_na 0.2 0.01]
} -result {ok ok ok ok}

# A series RC of 1 Gohm and 2 fF draws 1.8 nA x exp(-t / 2 us) from VDDH.
# Over the low state's last two windows, with its 0.6 nA, the VDDH current
# falls from 0.856 nA to 0.832 nA, a change of 2.92 %, the largest of the
# four.
test bench-static-settle "the largest change between the last two windows comes back within 5 % of the hand calculation" -body {
    set found [figures [bench static_settle static leakage supply_high_resistance 1e9 supply_low_resistance 3e9 \
        settle_resistance 1e9 settle_capacitance 2f]]
    set tau 2e-6
    set total {}
    foreach {start own} {3.8e-6 0.6e-9 4.0e-6 0.6e-9} {
        lappend total [expr {$own + 1.8e-9 * $tau / 200e-9 * (exp(-$start / $tau) - exp(-($start + 200e-9) / $tau))}]
    }
    lassign $total early late
    near $found settle_pct [expr {100.0 * ($early - $late) / $late}] 0.05
} -result ok

# 100 Mohm and 20 fF draw 18 nA x exp(-t / 2 us), which falls by about 10 %
# from one window to the next, more than the bench's 5 % and 10 pA.
test bench-static-moving "a current that still moves by more than 5 % between the last two windows prints nothing" -body {
    set output [bench static_moving static leakage supply_high_resistance 1e9 supply_low_resistance 3e9 \
        settle_resistance 1e8 settle_capacitance 20f]
    list [printed [figures $output] {iddh_low_na iddh_high_na ibb_low_na ibb_high_na iddl_low_na iddl_high_na settle_pct}] [regexp {still moving} $output]
} -result {{} 1}

test bench-static-off-rail "an output off its rail prints nothing" -body {
    set output [bench static_off_rail static leakage offset 0.2 offset_start 2000n offset_width 205n]
    list [printed [figures $output] {iddh_low_na iddh_high_na ibb_low_na ibb_high_na}] [regexp {output at} $output]
} -result {{} 1}

# energy
# 100 fF at 1.8 V is 324 fJ a pair. Over 200 ns, 1.8 V on 10 Mohm adds
# 64.8 fJ, 0.5 V on 1 Mohm adds 50 fJ and 0.4 V on 1 Mohm adds 32 fJ.
test bench-energy-capacitor "a capacitor charged from VDDH gives C x VDDH^2 within 2 %" -body {
    near [figures [bench energy_capacitor energy charge]] pair_fj 324 0.02
} -result ok

test bench-energy-supply-resistor "a resistor on VDDH adds its V^2/R x 200 ns" -body {
    near [figures [bench energy_supply energy charge supply_resistance 10e6]] pair_fj 388.8 0.02
} -result ok

test bench-energy-core-resistor "a resistor on VDDL adds its V^2/R x 200 ns" -body {
    near [figures [bench energy_core energy charge core_resistance 1e6]] pair_fj 374 0.02
} -result ok

test bench-energy-body-resistor "a resistor on VBB adds its V^2/R x 200 ns" -body {
    near [figures [bench energy_body energy charge body_resistance 1e6]] pair_fj 356 0.02
} -result ok

test bench-energy-short-window "a window that is not 200 ns prints nothing" -body {
    set output [bench energy_abort energy abort abort_time 550n]
    list [printed [figures $output] pair_fj] [regexp {not 200 ns} $output]
} -result {{} 1}

# vmin
# Seven halvings of 0.2 to 0.6 V leave a step of 3.125 mV.
test bench-vmin-threshold "a stand-in that converts above a set VDDL returns it within one search step" -body {
    set found [figures [bench vmin_threshold vmin delay vddl_threshold 0.4123]]
    set value [dict get $found vddl_min_v]
    expr {$value >= 0.4123 && $value - 0.4123 <= 0.003125 ? "ok" : "vddl_min_v = $value"}
} -result ok

test bench-vmin-top-fails "a stand-in that fails at 0.6 V prints nothing" -body {
    set output [bench vmin_top vmin delay vddl_threshold 0.65]
    list [printed [figures $output] vddl_min_v] [regexp {fails at the top} $output]
} -result {{} 1}

# ramp
# The input is high from power-up, holds high to 12 us, falls to 13 us,
# holds low to 15 us, rises to 16 us and holds high to 18 us.
test bench-ramp-clean "slow edges on a clean follower give no error and the set input levels within 1 %" -body {
    set found [figures [bench ramp_clean ramp ramp abar_low_share 0.03 abar_high_share 0.05]]
    list [dict get $found errors] [dict get $found extra_crossings] \
        [near $found abar_low_pct 3 0.01] [near $found abar_high_pct 5 0.01]
} -result {0 0 ok ok}

test bench-ramp-levels-swapped "the two input levels come back in the other order" -body {
    set found [figures [bench ramp_swapped ramp ramp abar_low_share 0.05 abar_high_share 0.03]]
    list [near $found abar_low_pct 5 0.01] [near $found abar_high_pct 3 0.01]
} -result {ok ok}

# A negative offset lifts the low output through VDDH/2 and back.
test bench-ramp-glitch "a glitch in the low hold counts both of its crossings" -body {
    set found [figures [bench ramp_glitch ramp ramp offset -0.8 offset_start 14u offset_width 5n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {2 2}

test bench-ramp-level "an output held 20 % of VDDH off its rail at the end of a hold counts one error" -body {
    set found [figures [bench ramp_level ramp ramp offset 0.2 offset_start 17800n offset_width 300n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 0}

# The offset holds the output low until just after the power-up hold ends,
# so the output then rises and falls again on the first ramp.
test bench-ramp-power-up "an output that powers up low with the input high counts its level and its extra crossing" -body {
    set found [figures [bench ramp_power_up ramp ramp offset 1.0 offset_start 0 offset_width 12000n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {2 1}

test bench-ramp-early-stop "a transient that stops early prints no figure" -body {
    set output [bench ramp_abort ramp ramp abort_time 14u]
    list [printed [figures $output] {errors extra_crossings abar_low_pct abar_high_pct}] [regexp {transient stopped} $output]
} -result {{} 1}

# figure reader
test bench-figures-garbled "a garbled figure line is an error" -body {
    figures "errors = 0\nextra_crossings = nan(x)\n"
} -returnCodes error -result {unreadable figure: extra_crossings = nan(x)}

cleanupTests
