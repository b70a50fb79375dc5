# Symbol, LEF abstract and Verilog model tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set record [file join $root build shifter record.tcl]
set netlist [file join $root build shifter shifter.spice]
set layout [file join $root build shifter shifter.mag]
set order [::drainshift::netlist::order [::drainshift::sizer::Text $netlist netlist] shifter]

# Copy the built layout into a folder with its text changed
proc layout_copy {folder changes} {
    global layout
    set text [::drainshift::sizer::Text $layout layout]
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "the built layout holds no line that matches $pattern"
        }
    }
    set path [file join $folder shifter.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read the pins of a symbol with the point at which each connects
proc symbol_pins {path} {
    set pins {}
    foreach line [split [::drainshift::sizer::Text $path symbol] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $line -> x0 y0 x1 y1 name]} {
            lappend pins [list $name [expr {round(($x0 + $x1) / 2)}] [expr {round(($y0 + $y1) / 2)}]]
        }
    }
    return $pins
}

# Netlist one instance of a symbol in xschem, with a label on every pin
# xschem writes the instance with its pins in the symbol's order, and the
# subcircuit's own ports below it.
proc xschem_netlist {folder symbol} {
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {[file normalize $symbol]} 0 0 0 0 {name=x1}"]
    set number 0
    foreach pin [symbol_pins $symbol] {
        lassign $pin name x y
        lappend lines "C {lab_pin.sym} $x $y 0 0 {name=l[incr number] lab=net_$name}"
    }
    set schematic [file join $folder top.sch]
    set channel [open $schematic w]
    puts $channel [join $lines \n]
    close $channel

    # Give xschem a home of its own, which it needs when none exists
    # xschem 3.4.7 exits 10 after -q here even for a schematic of one label,
    # so the run is judged by the netlist that it writes into an empty folder.
    file mkdir [file join $folder home .xschem]
    set out [file join $folder netlist]
    file delete -force $out
    file mkdir $out
    catch {exec env HOME=[file join $folder home] xschem -n -s -q -x -o $out --tcl {set undo_type memory} $schematic 2>@1} output
    set path [file join $out top.spice]
    if {![file exists $path]} {
        error "xschem wrote no netlist: $output"
    }
    return [::drainshift::sizer::Text $path "xschem netlist"]
}

test views-symbol-order "xschem reads the symbol with its pins in the subcircuit's port order" -body {
    set folder [scratch views-symbol]
    set symbol [file join $folder shifter.sym]
    lassign [drainshift symbol $record -out $symbol] code output
    puts "  netlisting the symbol in xschem"
    set text [xschem_netlist $folder $symbol]
    regexp -line {^x1 (.*) shifter$} $text -> nets
    regexp -line {^\.subckt shifter (.*)$} $text -> ports
    list $code [expr {$nets eq [lmap port $order {string cat net_ $port}]}] [expr {$ports eq $order}]
} -result {0 1 1}

test views-symbol-sides "inputs go left, outputs right, power on top and the rest at the bottom" -body {
    set folder [scratch views-sides]
    set symbol [file join $folder shifter.sym]
    drainshift symbol $record -out $symbol
    lmap pin [symbol_pins $symbol] {
        lassign $pin name x y
        list $name [expr {$x < 0 && $y == 0 ? "left" : $x > 0 && $y == 0 ? "right" : $y < 0 ? "top" : "bottom"}]
    }
} -result {{A left} {Y right} {VDDL top} {VDDH top} {VBB bottom} {VSS bottom}}

test views-symbol-missing-label "a layout without one port label is refused and no symbol is written" -body {
    set folder [scratch views-missing]
    set copy [layout_copy $folder {{^rlabel metal1 .* VBB\nport 5 .*\n} {}}]
    set symbol [file join $folder shifter.sym]
    lassign [drainshift symbol $record -layout $copy -out $symbol] code output
    list $code [regexp {no pin for VBB} $output] [file exists $symbol]
} -result {1 1 0}

test views-symbol-swapped "a layout whose port numbers swap two supplies is refused" -body {
    set folder [scratch views-swapped]
    set copy [layout_copy $folder {{^port 3 (.*)$} {port 9 \1} {^port 4 (.*)$} {port 3 \1} {^port 9 (.*)$} {port 4 \1}}]
    set symbol [file join $folder shifter.sym]
    lassign [drainshift symbol $record -layout $copy -out $symbol] code output
    list $code [regexp {has pins A Y VDDH VDDL VBB VSS, where the subcircuit shifter has A Y VDDL VDDH VBB VSS} $output] \
        [file exists $symbol]
} -result {1 1 0}

test views-symbol-no-layout "a missing layout fails" -body {
    set folder [scratch views-no-layout]
    lassign [drainshift symbol $record -layout [file join $folder none.mag] -out [file join $folder shifter.sym]] code output
    list $code [regexp {there is no layout} $output]
} -result {1 1}

test views-lef-pins "the LEF has one pin per port in port order and the GDS's size" -body {
    set folder [scratch views-lef]
    set abstract [file join $folder shifter.lef]
    lassign [drainshift lef $record -out $abstract] code output
    lassign [::drainshift::views::lef_pins $abstract] macro pins
    regexp -line {^\s*SIZE (\S+) BY (\S+) ;} [::drainshift::sizer::Text $abstract LEF] -> width height

    # Compare the size with KLayout's reading of the same GDS
    set gds [file join $folder shifter.gds]
    set reading [exec klayout -zz -rd gds=$gds -r [file join $root layout area.py]]
    regexp -line {^area: \S+ (\S+) (\S+) } $reading -> gds_width gds_height
    puts "  LEF $width x $height um, GDS $gds_width x $gds_height um"
    list $code $macro [expr {$pins eq $order}] [expr {abs($width - $gds_width) < 0.0051}] [expr {abs($height - $gds_height) < 0.0051}]
} -result {0 shifter 1 1 1}

test views-lef-missing-label "a layout without one port label gives no LEF" -body {
    set folder [scratch views-lef-missing]
    set copy [layout_copy $folder {{^rlabel metal1 .* VDDL\nport 3 .*\n} {}}]
    set abstract [file join $folder shifter.lef]
    lassign [drainshift lef $record -layout $copy -out $abstract] code output
    list $code [regexp {no pin for VDDL} $output] [file exists $abstract]
} -result {1 1 0}

test views-lef-two-macros "a LEF file with two macros is refused" -body {
    set folder [scratch views-lef-two]
    set path [file join $folder two.lef]
    set channel [open $path w]
    puts $channel "MACRO one\nEND one\nMACRO two\nEND two"
    close $channel
    list [catch {::drainshift::views::lef_pins $path} message] $message
} -result [list 1 "[file join [scratch views-lef-two] two.lef] holds 2 macros, not one"]

# Write libraries whose delay tables hold one value each, per corner
proc constant_libraries {folder delays} {
    foreach {corner rise fall} $delays {
        file mkdir [file join $folder $corner]
        set lines {}
        foreach {quantity value} [list cell_rise $rise cell_fall $fall] {
            lappend lines "$quantity (delay_template) \{" "index_1 (\"0.05, 20\");" "index_2 (\"2, 80\");" \
                "values (\"$value, $value\", \"$value, $value\");" "\}"
        }
        set channel [open [file join $folder $corner shifter.lib] w]
        puts $channel [join $lines \n]
        close $channel
    }
}

test views-delays-orders "the least and greatest delay are found whichever corner holds them" -body {
    set record_dict [::drainshift::record::read $record]
    set results {}
    foreach {name delays} {
        fast-first {ff 1 2 tt 3 6 ss 9 18}
        fast-last {ss 1 2 tt 3 6 ff 9 18}
    } {
        set folder [scratch views-delays-$name]
        constant_libraries $folder $delays
        set delays [::drainshift::views::delays $record_dict $folder {ff tt ss}]
        lappend results [dict map {quantity values} $delays {lmap value $values {format %.3f $value}}]
    }
    set results
} -result {{cell_rise {1.000 3.000 9.000} cell_fall {2.000 6.000 18.000}} {cell_rise {1.000 3.000 9.000} cell_fall {2.000 6.000 18.000}}}

test views-delays-missing "a missing library and a missing typical corner fail" -body {
    set record_dict [::drainshift::record::read $record]
    set folder [scratch views-delays-missing]
    constant_libraries $folder {ff 1 2 ss 9 18}
    list [catch {::drainshift::views::delays $record_dict $folder {ff tt ss}} first] \
        [catch {::drainshift::views::delays $record_dict $folder {ff ss}} second] $second
} -result {1 1 {the corners ff, ss hold no tt corner for the typical delay}}

# Return the typical rising and falling delay of a model's specify block
proc typical_delays {model} {
    set text [::drainshift::sizer::Text $model model]
    if {![regexp -line {\(A => Y\) = \(\S+?:(\S+?):\S+?, \S+?:(\S+?):\S+?\);} $text -> rise fall]} {
        error "$model gives no typical delays"
    }
    return [list $rise $fall]
}

test views-verilog-table-entry "the model's typical delays are the tt tables at 0.6 ns and the record's load" -body {
    set folder [scratch views-verilog-entry]
    set model [file join $folder shifter.v]
    lassign [drainshift verilog $record -out $model] code output
    lassign [typical_delays $model] rise fall
    set text [::drainshift::sizer::Text [file join $root build lib tt shifter.lib] library]
    set load [expr {[dict get [::drainshift::record::read $record] load] * 1e15}]
    set table_rise [::drainshift::liberty::lookup [::drainshift::liberty::read_table $text cell_rise] 0.6 $load]
    set table_fall [::drainshift::liberty::lookup [::drainshift::liberty::read_table $text cell_fall] 0.6 $load]
    puts "  model $rise and $fall ns, tables [format %.3f $table_rise] and [format %.3f $table_fall] ns"
    list $code [expr {abs($rise - $table_rise) < 0.001}] [expr {abs($fall - $table_fall) < 0.001}]
} -result {0 1 1}

# Run the Verilog bench on a model and return its steps as name and Y
proc verilog_steps {folder model} {
    global cases
    lassign [typical_delays $model] rise fall
    set program [file join $folder bench.vvp]
    exec iverilog -g2005 -gspecify -o $program [file join $cases verilog_bench.v] $model 2>@1
    set output [exec vvp -n $program +rise=$rise +fall=$fall]
    set steps {}
    foreach line [split $output \n] {
        if {[regexp {^step (\S+) Y=(\S+)$} $line -> name value]} {
            lappend steps $name $value
        }
    }
    return $steps
}

set verilog_folder [scratch views-verilog]
set model [file join $verilog_folder shifter.v]
drainshift verilog $record -out $model
puts "  running the Verilog bench in iverilog"
set steps [verilog_steps $verilog_folder $model]

test views-verilog-power-up "Y is X until VDDH, VSS, VDDL and VBB are all valid, in the datasheet's order" -body {
    lmap name {all-off vddl-vbb-up vddh-up} {dict get $steps $name}
} -result {x x 1}

test views-verilog-vddh-first "with VDDH up before VDDL, Y stays X until VDDL comes up" -body {
    lmap name {vddh-first vddl-after} {dict get $steps $name}
} -result {x 0}

test views-verilog-vddl-off "Y goes to X when VDDL goes off, even with A held, and follows A again after" -body {
    lmap name {held-high vddl-off vddl-back} {dict get $steps $name}
} -result {1 x 1}

test views-verilog-vbb-off "Y goes to X when VBB goes off" -body {
    lmap name {vbb-off vbb-back} {dict get $steps $name}
} -result {x 1}

test views-verilog-input-unknown "an unknown or floating A gives X" -body {
    lmap name {a-x a-z a-low} {dict get $steps $name}
} -result {x x 0}

test views-verilog-bad-supplies "VSS at 1 or an unknown VDDH gives X" -body {
    lmap name {vss-high vdd-x} {dict get $steps $name}
} -result {x x}

test views-verilog-delays "Y rises and falls after the typical delays of their own edges" -body {
    lmap name {rise-before rise-after fall-before fall-after} {dict get $steps $name}
} -result {0 1 1 0}

cleanupTests
