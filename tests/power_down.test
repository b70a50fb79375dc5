# Core power-down deck on the schematic netlist

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Write the netlist and run the deck in its own folder
set folder [scratch power_down]
lassign [drainshift netlist [file join $root targets shifter.tcl] -out $folder] code output
puts "  power_down: netlist written (exit $code)"
puts "  power_down: ngspice on tests/cases/core_power_down.sp at tt 27 C"
set result [spice $folder "" [file join $cases core_power_down.sp]]

# Read both output levels
set levels {}
foreach name {y_core_on y_core_off} {
    if {[regexp -line "^$name\\s+=\\s+(\\S+)" $result -> value] && [string is double -strict $value]} {
        dict set levels $name $value
        puts "    $name = $value V"
    }
}

test power-down-read "the deck prints both output levels" -body {
    dict keys $levels
} -result {y_core_on y_core_off}

test power-down-on "Y is high while the core is on" -body {
    expr {[dict get $levels y_core_on] > 0.9 * 1.8}
} -result 1

# The latch holds its last state on VDDH alone (SR2 in the design-review table)
test power-down-holds "Y holds its high level 1.9 us after VDDL goes off" -body {
    expr {[dict get $levels y_core_off] > 0.9 * 1.8}
} -result 1

# Hold VDDH up with the core off for 200 us (design review, RV1)
# With VDDL at 0 V neither pull-down conducts, so the node that the latch
# held low floats, settles where the leakages of its devices balance, and
# feeds the output inverter a mid-rail input. Both cases stay in as listed
# misses while the cell has nothing that holds that node without VDDL.
proc hold {name section temperature} {
    lassign [cell_deck power_down_$name "core off for 200 us with VDDH up, input high before" $section $temperature] folder deck
    lappend deck "Vhigh VDDH 0 PWL(0 0 1u 1.98)" "Vbias VBB 0 PWL(0 0 1u {vbb})" \
        "Vlow VDDL 0 PWL(0 0 1u 0.5 5u 0.5 6u 0)" "Ein A 0 VDDL 0 1" \
        ".options method=gear" ".control" "set num_threads=1" "tran 1n 200u 0 20n" \
        "meas tran y_end find v(y) at=196u" "meas tran iddh_end avg i(vhigh) from=196u to=200u" ".endc" ".end"
    puts "  power_down: core off for 200 us at $section, $temperature C"
    set output [spice $folder $deck]
    set found {}
    foreach key {y_end iddh_end} {
        if {![regexp -line "^$key\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "the hold at $section, $temperature C printed no $key"
        }
        dict set found $key $value
        puts "    $key = $value"
    }
    return $found
}

test power-down-hold-current "with the core off for 200 us, VDDH draws at most 5 nA at tt 27 C" -body {
    set found [hold tt_27 tt 27]
    expr {abs([dict get $found iddh_end]) <= 5e-9}
} -result 1

test power-down-hold-level "with the core off for 200 us, Y holds its high level at ff 0 C" -body {
    set found [hold ff_0 ff 0]
    expr {[dict get $found y_end] > 0.9 * 1.98}
} -result 1

cleanupTests
