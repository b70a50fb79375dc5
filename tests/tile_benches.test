# Tile bench measurement tests on a stand-in tile of ideal cells

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] stand_in.tcl]

# delay
# Every stand-in bit follows its input in 10 ns, and the slow bit adds its
# own delay to one edge. All inputs rise at 400 ns (0xFF) and fall at
# 600 ns (0x00), and the slow bit's edges there are the slowest.
test tile-delay-rise-first "a slow rise on bit 0 is printed within 1 %" -body {
    set found [figures [bench tile_delay_rise_first shifter8/delay {delay tile} slow_bit 0 slow_rise_delay 15n]]
    list [near $found tplh_ns 25 0.01] [near $found tphl_ns 10 0.01]
} -result {ok ok}

test tile-delay-rise-last "a slow rise on bit 7 is printed within 1 %" -body {
    set found [figures [bench tile_delay_rise_last shifter8/delay {delay tile} slow_bit 7 slow_rise_delay 15n]]
    list [near $found tplh_ns 25 0.01] [near $found tphl_ns 10 0.01]
} -result {ok ok}

test tile-delay-fall-first "a slow fall on bit 0 is printed within 1 %" -body {
    set found [figures [bench tile_delay_fall_first shifter8/delay {delay tile} slow_bit 0 slow_fall_delay 15n]]
    list [near $found tplh_ns 10 0.01] [near $found tphl_ns 25 0.01]
} -result {ok ok}

test tile-delay-fall-last "a slow fall on bit 7 is printed within 1 %" -body {
    set found [figures [bench tile_delay_fall_last shifter8/delay {delay tile} slow_bit 7 slow_fall_delay 15n]]
    list [near $found tplh_ns 10 0.01] [near $found tphl_ns 25 0.01]
} -result {ok ok}

# From 900 ns every bit takes the late delays, so the slowest edges fall in
# the words 0xAA (1000 ns) and 0x55 (1200 ns), where each group switches
# against its neighbours. Bit 5 rises at 1000 ns in 15 + 20 ns.
test tile-delay-against-slower "edges slowest while the neighbours switch the other way are printed" -body {
    set found [figures [bench tile_delay_against shifter8/delay {delay tile} slow_bit 5 slow_rise_delay 15n \
        delay_switch 900n late_rise_delay 20n late_fall_delay 25n]]
    list [near $found tplh_ns 35 0.01] [near $found tphl_ns 25 0.01]
} -result {ok ok}

test tile-delay-together-slower "edges slowest while the neighbours switch the same way are printed" -body {
    set found [figures [bench tile_delay_together shifter8/delay {delay tile} rise_delay 30n fall_delay 25n \
        delay_switch 900n late_rise_delay 12n late_fall_delay 11n]]
    list [near $found tplh_ns 30 0.01] [near $found tphl_ns 25 0.01]
} -result {ok ok}

# With a 250 ns rise delay and no fall delay, bit 2's two copies are never
# high together, so its output never rises.
test tile-delay-no-crossing "an edge with no output crossing prints nothing" -body {
    set output [bench tile_delay_none shifter8/delay {delay tile} slow_bit 2 slow_rise_delay 250n]
    list [printed [figures $output] {tplh_ns tphl_ns}] [regexp {no output crossing on bit 2} $output]
} -result {{} 1}

# Bit 5 is high in the word 0xAA, from 1000 to 1200 ns, and is read at
# 1199 ns. Bit 2 is low in the word 0x00, from 600 to 800 ns.
test tile-delay-high-past "a high output just past 10 % of VDDH off its rail prints nothing" -body {
    set output [bench tile_delay_high_past shifter8/delay {delay tile} offset_bit 5 bit_offset 0.105 \
        bit_offset_start 1150n bit_offset_width 48n]
    list [printed [figures $output] {tplh_ns tphl_ns}] [regexp {output 5 at} $output]
} -result {{} 1}

test tile-delay-high-inside "a high output just inside 10 % of VDDH off its rail is timed" -body {
    set found [figures [bench tile_delay_high_inside shifter8/delay {delay tile} offset_bit 5 bit_offset 0.095 \
        bit_offset_start 1150n bit_offset_width 48n]]
    list [near $found tplh_ns 10 0.01] [near $found tphl_ns 10 0.01]
} -result {ok ok}

test tile-delay-low-past "a low output just past 10 % of VDDH off its rail prints nothing" -body {
    set output [bench tile_delay_low_past shifter8/delay {delay tile} offset_bit 2 bit_offset -0.105 \
        bit_offset_start 750n bit_offset_width 48n]
    list [printed [figures $output] {tplh_ns tphl_ns}] [regexp {output 2 at} $output]
} -result {{} 1}

test tile-delay-early-stop "a transient that stops early prints nothing" -body {
    set output [bench tile_delay_abort shifter8/delay {abort tile} abort_time 1000n]
    list [printed [figures $output] {tplh_ns tphl_ns}] [regexp {transient stopped} $output]
} -result {{} 1}

# static
# Each of the eight stand-in cells leaks through its own resistors, so the
# tile's currents divided by eight are one cell's. 1.8 V over 1 Gohm is
# 1.8 nA, and 0.4 V over 2 Gohm is 0.2 nA.
set static_figures {iddh_low_na iddh_high_na ibb_low_na ibb_high_na iddl_low_na iddl_high_na settle_pct}

test tile-static-high-larger "per-bit currents come back within 2 % when the high state leaks more" -body {
    set found [figures [bench tile_static_high shifter8/static {leakage tile} supply_high_resistance 1e9 supply_low_resistance 3e9 \
        body_high_resistance 2e9 body_low_resistance 4e9]]
    list [near $found iddh_high_na 1.8 0.02] [near $found iddh_low_na 0.6 0.02] [near $found ibb_high_na 0.2 0.02] [near $found ibb_low_na 0.1 0.02]
} -result {ok ok ok ok}

test tile-static-low-larger "per-bit currents come back within 2 % when the low state leaks more" -body {
    set found [figures [bench tile_static_low shifter8/static {leakage tile} supply_high_resistance 3e9 supply_low_resistance 1e9 \
        body_high_resistance 4e9 body_low_resistance 2e9]]
    list [near $found iddh_high_na 0.6 0.02] [near $found iddh_low_na 1.8 0.02] [near $found ibb_high_na 0.1 0.02] [near $found ibb_low_na 0.2 0.02]
} -result {ok ok ok ok}

# 0.5 V over 1 Gohm is 0.5 nA from VDDL in both states.
test tile-static-core "the per-bit VDDL current comes back within 2 % in both states" -body {
    set found [figures [bench tile_static_core shifter8/static {leakage tile} core_resistance 1e9]]
    list [near $found iddl_low_na 0.5 0.02] [near $found iddl_high_na 0.5 0.02]
} -result {ok ok}

# Each cell's series RC of 1 Gohm and 2 fF draws 1.8 nA x exp(-t / 2 us)
# from VDDH. Over the low state's last two windows, with its 0.6 nA, the
# VDDH current per bit falls by 2.92 %, the largest of the four changes.
test tile-static-settle "the largest change between the last two windows comes back within 5 % of the hand calculation" -body {
    set found [figures [bench tile_static_settle shifter8/static {leakage tile} supply_high_resistance 1e9 supply_low_resistance 3e9 \
        settle_resistance 1e9 settle_capacitance 2f]]
    set tau 2e-6
    set total {}
    foreach {start own} {3.8e-6 0.6e-9 4.0e-6 0.6e-9} {
        lappend total [expr {$own + 1.8e-9 * $tau / 200e-9 * (exp(-$start / $tau) - exp(-($start + 200e-9) / $tau))}]
    }
    lassign $total early late
    near $found settle_pct [expr {100.0 * ($early - $late) / $late}] 0.05
} -result ok

# 100 Mohm and 20 fF in each cell draw 18 nA x exp(-t / 2 us), which falls
# by about 10 % from one window to the next.
test tile-static-moving "a current that still moves by more than 5 % between the last two windows prints nothing" -body {
    set output [bench tile_static_moving shifter8/static {leakage tile} supply_high_resistance 1e9 supply_low_resistance 3e9 \
        settle_resistance 1e8 settle_capacitance 20f]
    list [printed [figures $output] $static_figures] [regexp {still moving} $output]
} -result {{} 1}

# Bit 4 is pulled 20 % of VDDH off its rail over the end of the high state.
test tile-static-off-rail "an output off its rail prints nothing" -body {
    set output [bench tile_static_off_rail shifter8/static {leakage tile} offset_bit 4 bit_offset 0.2 \
        bit_offset_start 2000n bit_offset_width 205n]
    list [printed [figures $output] $static_figures] [regexp {output 4 at} $output]
} -result {{} 1}

# A negative offset lifts bit 1 off its low rail at the end of the low state.
test tile-static-low-past "a low output just past 10 % of VDDH off its rail prints nothing" -body {
    set output [bench tile_static_low_past shifter8/static {leakage tile} offset_bit 1 bit_offset -0.105 \
        bit_offset_start 4000n bit_offset_width 300n]
    list [printed [figures $output] $static_figures] [regexp {output 1 at} $output]
} -result {{} 1}

test tile-static-low-inside "a low output just inside 10 % of VDDH off its rail gives the figures" -body {
    set output [bench tile_static_low_inside shifter8/static {leakage tile} offset_bit 1 bit_offset -0.095 \
        bit_offset_start 4000n bit_offset_width 300n]
    printed [figures $output] $static_figures
} -result $static_figures

test tile-static-early-stop "a transient that stops early prints nothing" -body {
    set output [bench tile_static_abort shifter8/static {abort tile} abort_time 3000n]
    list [printed [figures $output] $static_figures] [regexp {transient stopped} $output]
} -result {{} 1}

# energy
# Each cell draws 100 fF x (1.8 V)^2 = 324 fJ a pair. Over 200 ns, 1.8 V on
# 10 Mohm adds 64.8 fJ, 0.5 V on 1 Mohm adds 50 fJ and 0.4 V on 1 Mohm adds
# 32 fJ. The tile's energy divided by eight is one cell's.
test tile-energy-capacitor "a capacitor charged from VDDH gives C x VDDH^2 per bit within 2 %" -body {
    near [figures [bench tile_energy_capacitor shifter8/energy {charge tile}]] pair_fj 324 0.02
} -result ok

test tile-energy-supply-resistor "a resistor on VDDH adds its V^2/R x 200 ns per bit" -body {
    near [figures [bench tile_energy_supply shifter8/energy {charge tile} supply_resistance 10e6]] pair_fj 388.8 0.02
} -result ok

test tile-energy-core-resistor "a resistor on VDDL adds its V^2/R x 200 ns per bit" -body {
    near [figures [bench tile_energy_core shifter8/energy {charge tile} core_resistance 1e6]] pair_fj 374 0.02
} -result ok

test tile-energy-body-resistor "a resistor on VBB adds its V^2/R x 200 ns per bit" -body {
    near [figures [bench tile_energy_body shifter8/energy {charge tile} body_resistance 1e6]] pair_fj 356 0.02
} -result ok

test tile-energy-short-window "a transient that stops inside the window prints nothing" -body {
    set output [bench tile_energy_short shifter8/energy {abort tile} abort_time 550n]
    list [printed [figures $output] pair_fj] [regexp {not 200 ns} $output]
} -result {{} 1}

test tile-energy-no-window "a transient that stops before the window prints nothing" -body {
    set output [bench tile_energy_none shifter8/energy {abort tile} abort_time 350n]
    list [printed [figures $output] pair_fj] [regexp {not 200 ns} $output]
} -result {{} 1}

# Bit 2 is pulled 20 % of VDDH off its rail at the end of the high half,
# read at 499 ns, and bit 5 lifted off its low rail at 599 ns.
test tile-energy-off-rail "an output off its rail at the end of a half prints nothing" -body {
    set output [bench tile_energy_off_rail shifter8/energy {charge tile} offset_bit 2 bit_offset 0.2 \
        bit_offset_start 450n bit_offset_width 60n]
    list [printed [figures $output] pair_fj] [regexp {output 2 at} $output]
} -result {{} 1}

test tile-energy-low-past "a low output just past 10 % of VDDH off its rail prints nothing" -body {
    set output [bench tile_energy_low_past shifter8/energy {charge tile} offset_bit 5 bit_offset -0.105 \
        bit_offset_start 550n bit_offset_width 100n]
    list [printed [figures $output] pair_fj] [regexp {output 5 at} $output]
} -result {{} 1}

test tile-energy-low-inside "a low output just inside 10 % of VDDH off its rail gives the figure" -body {
    near [figures [bench tile_energy_low_inside shifter8/energy {charge tile} offset_bit 5 bit_offset -0.095 \
        bit_offset_start 550n bit_offset_width 100n]] pair_fj 324 0.02
} -result ok

cleanupTests
