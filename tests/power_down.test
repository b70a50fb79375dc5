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

cleanupTests
