# Tile convert and vmin bench tests on the stand-in tile

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] stand_in.tcl]

# Words of the pattern, 200 ns each from 200 ns
# The even bits hold high in word 1 (400 to 600 ns) and low in word 5 (1200
# to 1400 ns). The odd bits hold high in word 3 (800 to 1000 ns) and low in
# word 7 (1600 to 1800 ns). Each offset starts 50 ns into its word and
# covers the level read 1 ns before the next word.

# convert
test tile-convert-clean "a clean stand-in tile converts with no error and its slower edge" -body {
    set found [figures [bench tile_convert_clean shifter8/convert {delay tile} rise_delay 12n fall_delay 27n late_rise_delay 12n late_fall_delay 27n]]
    list [dict get $found errors] [dict get $found extra_crossings] [near $found slowest_edge_ns 27 0.01]
} -result {0 0 ok}

test tile-convert-even-high-past "an even bit's high level just past 10 % of VDDH off its rail counts one error" -body {
    set found [figures [bench tile_even_high_past shifter8/convert {delay tile} offset_bit 4 bit_offset 0.105 bit_offset_start 450n bit_offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 0}

test tile-convert-even-high-inside "an even bit's high level just inside 10 % of VDDH counts none" -body {
    set found [figures [bench tile_even_high_inside shifter8/convert {delay tile} offset_bit 4 bit_offset 0.095 bit_offset_start 450n bit_offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {0 0}

# A negative offset lifts a low output.
test tile-convert-even-low-past "an even bit's low level just past 10 % of VDDH off its rail counts one error" -body {
    set found [figures [bench tile_even_low_past shifter8/convert {delay tile} offset_bit 4 bit_offset -0.105 bit_offset_start 1250n bit_offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 0}

test tile-convert-even-low-inside "an even bit's low level just inside 10 % of VDDH counts none" -body {
    set found [figures [bench tile_even_low_inside shifter8/convert {delay tile} offset_bit 4 bit_offset -0.095 bit_offset_start 1250n bit_offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {0 0}

test tile-convert-odd-high-past "an odd bit's high level just past 10 % of VDDH off its rail counts one error" -body {
    set found [figures [bench tile_odd_high_past shifter8/convert {delay tile} offset_bit 1 bit_offset 0.105 bit_offset_start 850n bit_offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 0}

test tile-convert-odd-high-inside "an odd bit's high level just inside 10 % of VDDH counts none" -body {
    set found [figures [bench tile_odd_high_inside shifter8/convert {delay tile} offset_bit 1 bit_offset 0.095 bit_offset_start 850n bit_offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {0 0}

test tile-convert-odd-low-past "an odd bit's low level just past 10 % of VDDH off its rail counts one error" -body {
    set found [figures [bench tile_odd_low_past shifter8/convert {delay tile} offset_bit 1 bit_offset -0.105 bit_offset_start 1650n bit_offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 0}

test tile-convert-odd-low-inside "an odd bit's low level just inside 10 % of VDDH counts none" -body {
    set found [figures [bench tile_odd_low_inside shifter8/convert {delay tile} offset_bit 1 bit_offset -0.095 bit_offset_start 1650n bit_offset_width 148n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {0 0}

# Bit 2 holds high through word 1. The glitch pulls it to 20 % of VDDH and back.
test tile-convert-glitch "a glitch on one bit in a word where it holds counts as an extra crossing" -body {
    set found [figures [bench tile_glitch shifter8/convert {delay tile} offset_bit 2 bit_offset 0.8 bit_offset_start 500n bit_offset_width 5n]]
    list [dict get $found errors] [dict get $found extra_crossings]
} -result {1 1}

# The slow bit's 20 ns adds to the follower's 10 ns in every bit.
test tile-convert-slow-first "the slowest edge is printed when the slow bit is bit 0" -body {
    set found [figures [bench tile_slow_first shifter8/convert {delay tile} slow_bit 0 slow_rise_delay 20n]]
    list [dict get $found errors] [near $found slowest_edge_ns 30 0.01]
} -result {0 ok}

test tile-convert-slow-last "the slowest edge is printed when the slow bit is bit 7" -body {
    set found [figures [bench tile_slow_last shifter8/convert {delay tile} slow_bit 7 slow_fall_delay 20n]]
    list [dict get $found errors] [near $found slowest_edge_ns 30 0.01]
} -result {0 ok}

test tile-convert-early-stop "a transient that stops early prints no figure" -body {
    set output [bench tile_convert_abort shifter8/convert {abort tile} abort_time 1000n]
    list [printed [figures $output] {errors extra_crossings pwell_swing_mv slowest_edge_ns}] [regexp {transient stopped} $output]
} -result {{} 1}

# p-well swing
# In words 0 and 4 all eight inputs switch by VDDL, and each couples into
# the p-well through Ck. The step is 8 Ck VDDL / (8 Ck + Cw), and the well
# resistor lets it decay with tau = R (8 Ck + Cw) while the 1 ns edge
# lasts, so the peak is the step times tau / 1 ns x (1 - exp(-1 ns / tau)).
# A tau of 7 to 17 ns settles each kick long before the next word.
proc hand_swing {kick well resistance vddl} {
    set total [expr {8 * $kick + $well}]
    set tau [expr {$resistance * $total}]
    return [expr {1e3 * 8 * $kick * $vddl / $total * $tau / 1e-9 * (1 - exp(-1e-9 / $tau))}]
}

test tile-pwell-swing "the p-well swing comes back within 2 % of the hand calculation" -body {
    set found [figures [bench tile_pwell shifter8/convert {delay tile} kick_capacitance 50f well_capacitance 1p well_resistance 5k]]
    near $found pwell_swing_mv [hand_swing 50e-15 1e-12 5e3 0.5] 0.02
} -result ok

test tile-pwell-larger-well "a larger p-well capacitance gives the smaller swing, within 2 % of its hand calculation" -body {
    set small [figures [bench tile_pwell_small shifter8/convert {delay tile} kick_capacitance 50f well_capacitance 1p well_resistance 5k]]
    set large [figures [bench tile_pwell_large shifter8/convert {delay tile} kick_capacitance 50f well_capacitance 3p well_resistance 5k]]
    list [near $large pwell_swing_mv [hand_swing 50e-15 3e-12 5e3 0.5] 0.02] \
        [expr {[dict get $large pwell_swing_mv] < [dict get $small pwell_swing_mv]}]
} -result {ok 1}

# Extra coupling on one edge alone makes that word's kick the larger, so a
# swing taken from one word only would miss it in one of the two orders.
test tile-pwell-larger-word "the swing follows the larger kick whether the rise or the fall gives it" -body {
    set even [figures [bench tile_pwell_even shifter8/convert {delay tile} kick_capacitance 50f well_capacitance 1p well_resistance 5k]]
    set rise [figures [bench tile_pwell_rise shifter8/convert {delay tile} kick_capacitance 50f well_capacitance 1p well_resistance 5k kick_rise_extra 25f]]
    set fall [figures [bench tile_pwell_fall shifter8/convert {delay tile} kick_capacitance 50f well_capacitance 1p well_resistance 5k kick_fall_extra 25f]]
    set base [dict get $even pwell_swing_mv]
    list [expr {[dict get $rise pwell_swing_mv] > 1.2 * $base}] [expr {[dict get $fall pwell_swing_mv] > 1.2 * $base}]
} -result {1 1}

# vmin
# Seven halvings of 0.2 to 0.6 V leave a step of 3.125 mV.
test tile-vmin-threshold "a stand-in tile that converts above a set VDDL returns it within one search step" -body {
    set found [figures [bench tile_vmin_threshold shifter8/vmin {delay tile} vddl_threshold 0.4123]]
    set value [dict get $found vddl_min_v]
    expr {$value >= 0.4123 && $value - 0.4123 <= 0.003125 ? "ok" : "vddl_min_v = $value"}
} -result ok

# Bit 5 alone slows its rises by 2 us/V x (0.5 V - VDDL), which alterparam
# and reset evaluate again at each trial. Its output reaches 90 % of VDDH
# 10.9 ns after the input edge starts plus that delay, and must do so by
# 199 ns, so the bit fails below 0.5 - 188.1 ns / (2 us/V) = 0.40595 V.
test tile-vmin-slow-bit "one slow bit whose delay grows as VDDL falls sets the figure within one search step" -body {
    set found [figures [bench tile_vmin_slow_bit shifter8/vmin {delay tile} slow_bit 5 slow_rise_delay {{max(1p, 2u*(0.5 - vddl))}}]]
    set value [dict get $found vddl_min_v]
    expr {$value >= 0.40595 && $value - 0.40595 <= 0.003125 ? "ok" : "vddl_min_v = $value"}
} -result ok

# Every halving lies below a threshold of 0.599 V, so only the last pass,
# which tries the top, passes.
test tile-vmin-top-only "a stand-in tile that converts only at the top of the range returns 0.6 V" -body {
    set found [figures [bench tile_vmin_top_only shifter8/vmin {delay tile} vddl_threshold 0.599]]
    near $found vddl_min_v 0.6 0.001
} -result ok

test tile-vmin-top-fails "a stand-in tile that fails at 0.6 V prints nothing" -body {
    set output [bench tile_vmin_top shifter8/vmin {delay tile} vddl_threshold 0.65]
    list [printed [figures $output] vddl_min_v] [regexp {fails at the top} $output]
} -result {{} 1}

test tile-vmin-early-stop "a transient that stops early prints nothing" -body {
    set output [bench tile_vmin_abort shifter8/vmin {abort tile} abort_time 1000n]
    list [printed [figures $output] vddl_min_v] [regexp {stopped early} $output]
} -result {{} 1}

cleanupTests
