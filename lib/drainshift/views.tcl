# Integration views: symbol, LEF abstract and behavioural Verilog

namespace eval ::drainshift::views {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Direction of each port in the Verilog model
    variable directions {A input Y output VDDL input VDDH input VBB input VSS input}

    # Input transition in ns at which the model's delays are read, the
    # 20 to 80 % time of the sign-off benches' 1 ns input edges
    variable transition 0.6

    # Corner whose delay is the typical one
    variable typical tt
}

# Run a layout script in Magic on a layout and return its tagged lines
# The script reads its layout and output path from the environment. A run
# whose last tagged line is not "TAG: wrote" fails with the script's own
# error line, and leaves no view behind.
proc ::drainshift::views::Draw {tag layout path variable} {
    variable root
    set ::env(DRAINSHIFT_LAYOUT) [file normalize $layout]
    set ::env($variable) [file normalize $path]
    file mkdir [file dirname $path]
    file delete $path
    set log [file join [file dirname $path] $tag.log]
    lassign [::drainshift::runs::magic [file join $root layout $tag.tcl] $log $tag] failed lines
    if {$failed || ![string match "$tag: wrote *" [lindex $lines end]] || ![file exists $path]} {
        file delete $path
        set errors [lsearch -all -inline $lines "$tag: error *"]
        if {![llength $errors]} {
            set errors [list "Magic wrote no $path"]
        }
        error "[join $errors \n] (Magic's output is in $log)"
    }
    return $lines
}

# Fail unless a view's pins are the netlist's .subckt ports in their order
proc ::drainshift::views::Match {view pins netlist cell} {
    set order [::drainshift::netlist::order [::drainshift::sizer::Text $netlist netlist] $cell]
    if {$pins eq $order} {
        return $order
    }
    set missing [lmap port $order {expr {$port in $pins ? [continue] : $port}}]
    set extra [lmap pin $pins {expr {$pin in $order ? [continue] : $pin}}]
    set message "the $view has pins [join $pins], where the subcircuit $cell has [join $order]"
    if {[llength $missing]} {
        append message "; no pin for [join $missing {, }]"
    }
    if {[llength $extra]} {
        append message "; no port for [join $extra {, }]"
    }
    error $message
}

# Write the xschem symbol of a layout and return its pins
proc ::drainshift::views::symbol {layout netlist cell path} {
    set pins {}
    foreach line [Draw symbol $layout $path DRAINSHIFT_SYMBOL] {
        if {[regexp {^symbol: pin \d+ (\S+)} $line -> name]} {
            lappend pins $name
        }
    }
    if {[catch {Match symbol $pins $netlist $cell} message]} {
        file delete $path
        error $message
    }
    return $pins
}

# Return the macro's name and its pins in the order of a LEF file
proc ::drainshift::views::lef_pins {path} {
    set text [::drainshift::sizer::Text $path "LEF file"]
    set macros [regexp -all -inline -line {^\s*MACRO\s+(\S+)\s*$} $text]
    if {[llength $macros] != 2} {
        error "$path holds [expr {[llength $macros] / 2}] macros, not one"
    }
    set pins {}
    foreach {line name} [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} $text] {
        lappend pins $name
    }
    return [list [lindex $macros 1] $pins]
}

# Write the LEF abstract of a layout and return its pins
proc ::drainshift::views::lef {layout netlist cell path} {
    Draw lef $layout $path DRAINSHIFT_LEF
    if {[catch {
        lassign [lef_pins $path] macro pins
        if {$macro ne $cell} {
            error "$path describes $macro, not $cell"
        }
        Match LEF $pins $netlist $cell
    } message]} {
        file delete $path
        error $message
    }
    return $pins
}

# Return the least, typical and greatest delay of each output edge
# The delays are read from each corner's library at the views' input
# transition and the record's load, as a timing tool reads the tables.
proc ::drainshift::views::delays {record folder corners} {
    variable transition
    variable typical
    set cell [dict get $record cell]
    set load [expr {[dict get $record load] * 1e15}]
    set values {}
    foreach corner $corners {
        set text [::drainshift::sizer::Text [file join $folder $corner $cell.lib] "library of $corner"]
        foreach quantity {cell_rise cell_fall} {
            set table [::drainshift::liberty::read_table $text $quantity]
            dict set values $quantity $corner [::drainshift::liberty::lookup $table $transition $load]
        }
    }
    if {$typical ni $corners} {
        error "the corners [join $corners {, }] hold no $typical corner for the typical delay"
    }
    set delays {}
    foreach quantity {cell_rise cell_fall} {
        set each [dict get $values $quantity]
        dict set delays $quantity [list [tcl::mathfunc::min {*}[dict values $each]] \
            [dict get $each $typical] [tcl::mathfunc::max {*}[dict values $each]]]
    }
    return $delays
}

# Return the behavioural Verilog model of a record's cell
# delays holds the least, typical and greatest delay in ns of each edge.
proc ::drainshift::views::verilog {record delays} {
    variable transition
    variable directions
    set cell [dict get $record cell]
    set ports [dict keys $directions]
    lassign [dict get $record vddl] vddl_low vddl_high
    lassign [dict get $record vddh] vddh_low vddh_high
    set lines [list \
        "// $cell: behavioural model of the one-bit level shifter" \
        "// Written by drainshift verilog from the sizing record [file tail [dict get $record source]]. Do not edit." \
        "//" \
        "// Y follows A while VDDH, VDDL and VBB are 1 and VSS is 0. Drive VDDH as 1" \
        "// while the I/O supply lies within $vddh_low to $vddh_high V, VDDL as 1 while the core" \
        "// supply lies within $vddl_low to $vddl_high V, and VBB as 1 while the body bias lies" \
        "// within the datasheet's usable window. With VDDL off the latch keeps its" \
        "// last state only for microseconds and then drifts (design review, SR2 and" \
        "// RV1), and out of the bias window the pull-downs may fail to flip it (RV4)," \
        "// so Y is X then, as it is for an input that is neither 0 nor 1." \
        "" \
        "`timescale 1ns / 1ps" \
        "" \
        "module $cell ([join $ports {, }]);"]
    dict for {port direction} $directions {
        lappend lines "    $direction $port;"
    }
    lappend lines \
        "" \
        "    wire powered = (VDDH === 1'b1) && (VSS === 1'b0) && (VDDL === 1'b1) && (VBB === 1'b1);" \
        "    assign Y = !powered ? 1'bx : (A === 1'b1) ? 1'b1 : (A === 1'b0) ? 1'b0 : 1'bx;" \
        "" \
        [format "    // Least, typical and greatest delay over the libraries' corners, at %g ns and %g fF" \
            $transition [expr {[dict get $record load] * 1e15}]] \
        "    specify" \
        [format "        (A => Y) = (%s, %s);" {*}[lmap quantity {cell_rise cell_fall} \
            {join [lmap value [dict get $delays $quantity] {format %.3f $value}] :}]] \
        "    endspecify" \
        "endmodule"
    return $lines
}
