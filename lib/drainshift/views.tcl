# Integration views: symbol, LEF abstract and behavioural Verilog

namespace eval ::drainshift::views {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Supply and bias ports of the Verilog model, which sit under USE_POWER_PINS
    # They are inputs and not the kit's inout, because the model reads their
    # levels and a bench drives them from registers, which an inout refuses.
    variable directions {VDDL input VDDH input VBB input VSS input}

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

# Fail unless a LEF file describes the cell with the netlist's ports in order
proc ::drainshift::views::check_lef {path netlist cell} {
    lassign [lef_pins $path] macro pins
    if {$macro ne $cell} {
        error "$path describes $macro, not $cell"
    }
    return [Match LEF $pins $netlist $cell]
}

# Write the LEF abstract of a layout and return its pins
proc ::drainshift::views::lef {layout netlist cell path} {
    Draw lef $layout $path DRAINSHIFT_LEF
    if {[catch {check_lef $path $netlist $cell} message]} {
        file delete $path
        error $message
    }
    return $message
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

# Read a tile's bit record and check that the tile holds it unchanged
# The tile has no libraries of its own, so its model takes the bit's
# delays, which hold only while the bit's devices and rows are the tile's.
proc ::drainshift::views::bit {tile path} {
    set record [::drainshift::record::read $path]
    ::drainshift::netlist::match $record
    if {[::drainshift::tile::bits $record] != 1} {
        error "the bit's record $path has [::drainshift::tile::bits $record] bits, not one"
    }
    foreach word $::drainshift::tile::shared {
        if {[dict get $record $word] ne [dict get $tile $word]} {
            error "the tile's $word [dict get $tile $word] differs from its bit's [dict get $record $word] in $path"
        }
    }
    set devices [dict get $tile devices]
    if {[dict keys $devices] ne [dict keys [dict get $record devices]]} {
        error "the tile's devices [join [dict keys $devices]] differ from its bit's [join [dict keys [dict get $record devices]]] in $path"
    }
    dict for {name device} $devices {
        if {$device ne [dict get $record devices $name]} {
            error "the tile's $name ($device) differs from its bit's ([dict get $record devices $name]) in $path"
        }
    }
    return $record
}

# Return a paragraph as Verilog comment lines of at most 80 characters
proc ::drainshift::views::Comment {paragraph} {
    set lines {}
    set line "//"
    foreach word [regexp -all -inline {\S+} $paragraph] {
        if {[string length "$line $word"] > 80 && $line ne "//"} {
            lappend lines $line
            set line "//"
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

# Return the behavioural Verilog model of a record's cell or tile
# delays holds the least, typical and greatest delay in ns of each edge.
# A tile's model takes them from bit, the one-bit record of its slice.
proc ::drainshift::views::verilog {record delays {bit {}}} {
    variable transition
    variable directions
    set cell [dict get $record cell]
    set count [::drainshift::tile::bits $record]
    lassign [dict get $record vddl] vddl_low vddl_high
    lassign [dict get $record vddh] vddh_low vddh_high

    # Name the bits' inputs and outputs
    if {$count == 1} {
        set inputs A
        set outputs Y
        set title "the one-bit level shifter"
        set follows "Y follows A"
        set output Y
    } else {
        set ports [::drainshift::tile::ports $count]
        set inputs [lrange $ports 0 $count-1]
        set outputs [lrange $ports $count [expr {2 * $count - 1}]]
        set title "the tile of $count one-bit level shifters"
        set follows "each Yi follows its own Ai"
        set output "each output"
    }

    # Write the header
    set supplies [dict keys $directions]
    set paragraphs {}
    if {$count > 1} {
        set slice [dict get $bit cell]
        lappend paragraphs "The tile's $count bits are independent, and each carries Ai to Yi as $slice\
            carries A to Y. The tile has no libraries of its own. Its bit is $slice unchanged, from the\
            sizing record [dict get $bit source], so the delays below are read from the libraries of $slice."
    }
    lappend paragraphs "Without USE_POWER_PINS the model has no supply or bias ports and $follows,\
        as in a gate-level netlist that leaves the supply pins out. With USE_POWER_PINS defined the model\
        takes the ports [join [lrange $supplies 0 end-1] {, }] and [lindex $supplies end], and $follows\
        only while VDDH, VDDL and VBB are 1 and VSS is 0. Drive VDDH as 1 while the I/O supply lies within\
        $vddh_low to $vddh_high V, VDDL as 1 while the core supply lies within $vddl_low to $vddl_high V,\
        and VBB as 1 while the body bias lies within the datasheet's usable window. With VDDL off the latch\
        keeps its last state only for microseconds and then drifts (design review, SR2 and RV1), and out\
        of the bias window the pull-downs may fail to flip it (RV4), so $output is X then." \
        "In both variants an input that is neither 0 nor 1 gives X."
    set lines [list \
        "// $cell: behavioural model of $title" \
        "// Written by drainshift verilog from the sizing record [file tail [dict get $record source]]. Do not edit."]
    foreach paragraph $paragraphs {
        lappend lines "//" {*}[Comment $paragraph]
    }
    lappend lines "" "`timescale 1ns / 1ps" ""

    # Write the ports, with the supplies and bias under USE_POWER_PINS
    set signals [list [join $inputs {, }] [join $outputs {, }]]
    lappend lines \
        "module $cell (" \
        "    [join $signals ",\n    "]" \
        "`ifdef USE_POWER_PINS" \
        "    , [join $supplies {, }]" \
        "`endif" \
        ");"
    foreach port $inputs {
        lappend lines "    input $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    lappend lines "" "`ifdef USE_POWER_PINS"
    dict for {port direction} $directions {
        lappend lines "    $direction $port;"
    }
    lappend lines \
        "" \
        "    wire powered = (VDDH === 1'b1) && (VSS === 1'b0) && (VDDL === 1'b1) && (VBB === 1'b1);" \
        "`else" \
        "    wire powered = 1'b1;" \
        "`endif" \
        ""

    # Carry each input to its own output
    foreach input $inputs output $outputs {
        lappend lines "    assign $output = !powered ? 1'bx : ($input === 1'b1) ? 1'b1 : ($input === 1'b0) ? 1'b0 : 1'bx;"
    }

    # Give every path the same delays
    set values [lmap quantity {cell_rise cell_fall} {
        join [lmap value [dict get $delays $quantity] {format %.3f $value}] :
    }]
    lappend lines \
        "" \
        [format "    // Least, typical and greatest delay over the libraries' corners, at %g ns and %g fF" \
            $transition [expr {[dict get $record load] * 1e15}]] \
        "    specify"
    foreach input $inputs output $outputs {
        lappend lines [format "        (%s => %s) = (%s, %s);" $input $output {*}$values]
    }
    lappend lines "    endspecify" "endmodule"
    return $lines
}
