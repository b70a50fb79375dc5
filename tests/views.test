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

test views-symbol-sides "inputs go left, outputs right, the supplies and the bias on top and ground at the bottom" -body {
    set folder [scratch views-sides]
    set symbol [file join $folder shifter.sym]
    drainshift symbol $record -out $symbol
    lmap pin [symbol_pins $symbol] {
        lassign $pin name x y
        list $name [expr {$x < 0 && $y == 0 ? "left" : $x > 0 && $y == 0 ? "right" : $y < 0 ? "top" : "bottom"}]
    }
} -result {{A left} {Y right} {VDDL top} {VDDH top} {VBB top} {VSS bottom}}

set tile_record [file join $root build shifter8 record.tcl]
set tile_netlist [file join $root build shifter8 shifter8.spice]
set tile_order [::drainshift::netlist::order [::drainshift::sizer::Text $tile_netlist netlist] shifter8]

test views-symbol-tile-order "xschem reads the tile's symbol with its 20 pins in the tile's port order" -body {
    set folder [scratch views-symbol-tile]
    set symbol [file join $folder shifter8.sym]
    lassign [drainshift symbol $tile_record -out $symbol] code output
    puts "  netlisting the tile's symbol in xschem"
    set text [xschem_netlist $folder $symbol]

    # Join the lines that xschem continues with a plus
    regsub -all {\n\+ } $text { } text
    regexp -line {^x1 (.*) shifter8$} $text -> nets
    regexp -line {^\.subckt shifter8 (.*)$} $text -> ports
    list $code [llength $tile_order] [expr {$nets eq [lmap port $tile_order {string cat net_ $port}]}] \
        [expr {$ports eq $tile_order}]
} -result {0 20 1 1}

test views-symbol-tile-sides "the tile's inputs go left, outputs right, the supplies and the bias on top and ground at the bottom" -body {
    set folder [scratch views-tile-sides]
    set symbol [file join $folder shifter8.sym]
    drainshift symbol $tile_record -out $symbol

    # Read the body's half width and height from its top edge
    set text [::drainshift::sizer::Text $symbol symbol]
    regexp -line {^L 4 (\S+) (\S+) (\S+) \2 \{\}$} $text -> left top right
    set sides {}
    foreach pin [symbol_pins $symbol] {
        lassign $pin name x y
        dict lappend sides [expr {$x < $left ? "left" : $x > $right ? "right" : $y < $top ? "top" : "bottom"}] $name
    }
    set sides
} -result {left {A0 A1 A2 A3 A4 A5 A6 A7} right {Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7} top {VDDL VDDH VBB} bottom VSS}

test views-symbol-missing-label "a layout without one port label is refused and no symbol is written" -body {
    set folder [scratch views-missing]
    set copy [layout_copy $folder {{^rlabel \S+ .* VBB\nport 5 .*\n} {}}]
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
    set copy [layout_copy $folder {{^rlabel \S+ .* VDDL\nport 3 .*\n} {}}]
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

# Return the typical rising and falling delay of each path of a model's specify block
proc path_delays {model} {
    set text [::drainshift::sizer::Text $model model]
    set paths {}
    foreach {line input output rise fall} [regexp -all -inline -line \
        {^\s*\((\S+) => (\S+)\) = \(\S+?:(\S+?):\S+?, \S+?:(\S+?):\S+?\);} $text] {
        lappend paths "$input $output" [list $rise $fall]
    }
    if {![llength $paths]} {
        error "$model gives no typical delays"
    }
    return $paths
}

# Return the typical rising and falling delay of a model's first path
proc typical_delays {model} {
    return [lindex [path_delays $model] 1]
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

# Compile a bench with a model in iverilog and return the program
# Each source is a file, or "define NAME" or "undef NAME", which becomes a
# file of that one directive so that it holds for the files after it.
proc verilog_compile {folder sources} {
    set files {}
    set number 0
    foreach source $sources {
        if {[regexp {^(define|undef) (\S+)$} $source -> directive name]} {
            set path [file join $folder directive[incr number].v]
            set channel [open $path w]
            puts $channel "`$directive $name"
            close $channel
            lappend files $path
        } else {
            lappend files $source
        }
    }
    set program [file join $folder bench.vvp]
    file delete $program
    exec iverilog -g2005 -gspecify -o $program {*}$files 2>@1
    return $program
}

# Run a bench on a model and return its steps as name and output
proc verilog_steps {folder model sources} {
    lassign [typical_delays $model] rise fall
    set program [verilog_compile $folder $sources]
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
puts "  running the Verilog bench in iverilog with USE_POWER_PINS"
set steps [verilog_steps $verilog_folder $model [list "define USE_POWER_PINS" [file join $cases verilog_bench.v] $model]]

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

puts "  running the bench without supply ports in iverilog"
set bare_folder [scratch views-verilog-bare]
set bare [verilog_steps $bare_folder $model [list [file join $cases verilog_bench_unpowered.v] $model]]

test views-verilog-bare-follows "without USE_POWER_PINS an instance with no supply ports follows A" -body {
    lmap name {a-low a-high a-low-again} {dict get $bare $name}
} -result {0 1 0}

test views-verilog-bare-unknown "without USE_POWER_PINS an unknown or floating A gives X" -body {
    lmap name {a-x a-z} {dict get $bare $name}
} -result {x x}

test views-verilog-bare-delays "without USE_POWER_PINS Y still rises and falls after the typical delays" -body {
    lmap name {rise-before rise-after fall-before fall-after} {dict get $bare $name}
} -result {0 1 1 0}

test views-verilog-bare-supplies "a model without USE_POWER_PINS refuses an instance with supply ports" -body {
    set folder [scratch views-verilog-refuses]
    set code [catch {verilog_compile $folder [list [file join $cases verilog_bench.v] $model]} output]
    list $code [regexp -all {port ``(VDDL|VDDH|VBB|VSS)'' is not a port of dut} $output] \
        [file exists [file join $folder bench.vvp]]
} -result {1 4 0}

test views-verilog-powered-unconnected "with USE_POWER_PINS an instance that leaves the supply ports open gives X" -body {
    set folder [scratch views-verilog-open]
    set open [verilog_steps $folder $model [list "define USE_POWER_PINS" [file join $cases verilog_bench_unpowered.v] $model]]
    lmap name {a-low a-high} {dict get $open $name}
} -result {x x}

# Return a tile's pattern as the bench prints it, Y7 first
proc tile_word {bits} {
    string reverse [join $bits ""]
}

test views-verilog-tile-delays "each of the tile's paths takes the one-bit model's delays from the bit's libraries" -body {
    set folder [scratch views-verilog-tile-delays]
    set tile_model [file join $folder shifter8.v]
    lassign [drainshift verilog $tile_record -out $tile_model] code output
    set paths [path_delays $tile_model]
    set bit_delays [typical_delays $model]
    puts "  tile paths [join [dict keys $paths] {, }]"
    list $code [dict keys $paths] [lsort -unique [dict values $paths]] [expr {[lindex [dict values $paths] 0] eq $bit_delays}] \
        [regexp {Its bit is shifter\s+(//\s+)?unchanged} [::drainshift::sizer::Text $tile_model model]]
} -result [list 0 {{A0 Y0} {A1 Y1} {A2 Y2} {A3 Y3} {A4 Y4} {A5 Y5} {A6 Y6} {A7 Y7}} [list [typical_delays $model]] 1 1]

set tile_folder [scratch views-verilog-tile]
set tile_model [file join $tile_folder shifter8.v]
drainshift verilog $tile_record -out $tile_model
puts "  running the tile's bench in iverilog with and without USE_POWER_PINS"
set tile_powered [verilog_steps $tile_folder $tile_model \
    [list "define USE_POWER_PINS" [file join $cases verilog_bench_tile.v] $tile_model]]
set tile_bare [verilog_steps $tile_folder $tile_model [list [file join $cases verilog_bench_tile.v] $tile_model]]

# Return the bench's walking patterns: each bit high among low neighbours, then low among high ones
proc walking {} {
    set words {}
    foreach kind {one zero} {
        for {set bit 0} {$bit < 8} {incr bit} {
            set bits [lrepeat 8 [expr {$kind eq "one" ? 0 : 1}]]
            lset bits $bit [expr {$kind eq "one" ? 1 : 0}]
            lappend words $kind-$bit [tile_word $bits]
        }
    }
    return $words
}

foreach {variant name} {powered "with USE_POWER_PINS" bare "without USE_POWER_PINS"} {
    test views-verilog-tile-$variant-walking "$name each of the tile's bits follows its own input against unlike neighbours" -body {
        set steps [set tile_$variant]
        set wrong {}
        dict for {step word} [walking] {
            if {[dict get $steps $step] ne $word} {
                lappend wrong "$step [dict get $steps $step]"
            }
        }
        list [dict size [walking]] $wrong
    } -result {16 {}}

    test views-verilog-tile-$variant-unknown "$name an unknown and a floating input give X on their own bits only" -body {
        dict get [set tile_$variant] unknown
    } -result 1010xx01

    test views-verilog-tile-$variant-delays "$name bit 5 rises and falls after the typical delays and no other bit moves" -body {
        lmap step {rise-before rise-after fall-before fall-after} {dict get [set tile_$variant] $step}
    } -result {00000000 00100000 00100000 00000000}
}

test views-verilog-tile-powered-supplies "with USE_POWER_PINS every bit of the tile is X with VDDL, VBB or the supplies off and follows again after" -body {
    lmap step {all-off powered vddl-off vddl-back vbb-off vss-high vss-back} {dict get $tile_powered $step}
} -result {xxxxxxxx 00000000 xxxxxxxx 00111100 xxxxxxxx xxxxxxxx 00111100}

test views-verilog-tile-bare-supplies "without USE_POWER_PINS the tile's bits follow their inputs whatever the bench's supplies do" -body {
    lmap step {all-off vddl-off vbb-off vss-high} {dict get $tile_bare $step}
} -result {00000000 00111100 00111100 00111100}

test views-verilog-tile-refuses-supplies "a tile model without USE_POWER_PINS refuses an instance with supply ports" -body {
    set folder [scratch views-verilog-tile-refuses]
    set code [catch {verilog_compile $folder [list "define USE_POWER_PINS" [file join $cases verilog_bench_tile.v] \
        "undef USE_POWER_PINS" $tile_model]} output]
    list $code [regexp -all {port ``(VDDL|VDDH|VBB|VSS)'' is not a port of dut} $output] \
        [file exists [file join $folder bench.vvp]]
} -result {1 4 0}

# Copy the tile's bit record with its text changed
proc bit_copy {folder changes} {
    global record
    set text [::drainshift::sizer::Text $record record]
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "the bit's record holds no line that matches $pattern"
        }
    }
    set path [file join $folder record.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test views-verilog-tile-other-bit "a bit record whose pull-down differs from the tile's is refused and no model is written" -body {
    set folder [scratch views-verilog-tile-other]
    set bit [bit_copy $folder {{^(device MN1 \S+ -w \S+ -l \S+ -fingers) (\d+)} {\1 6}}]
    set out [file join $folder shifter8.v]
    lassign [drainshift verilog $tile_record -bit $bit -out $out] code output
    list $code [regexp {the tile's MN1 .* differs from its bit's} $output] [file exists $out]
} -result {1 1 0}

test views-verilog-tile-other-load "a bit record sized for another load is refused" -body {
    set folder [scratch views-verilog-tile-load]
    set bit [bit_copy $folder {{^load \S+} {load 3e-14}}]
    set out [file join $folder shifter8.v]
    lassign [drainshift verilog $tile_record -bit $bit -out $out] code output
    list $code [regexp {the tile's load 2e-14 differs from its bit's 3e-14} $output] [file exists $out]
} -result {1 1 0}

test views-verilog-tile-missing-bit "a missing bit record fails and no model is written" -body {
    set folder [scratch views-verilog-tile-missing]
    set out [file join $folder shifter8.v]
    lassign [drainshift verilog $tile_record -bit [file join $folder none.tcl] -out $out] code output
    list $code [file exists $out]
} -result {1 0}

test views-verilog-tile-missing-libraries "a folder without the bit's libraries fails and no model is written" -body {
    set folder [scratch views-verilog-tile-libraries]
    set out [file join $folder shifter8.v]
    lassign [drainshift verilog $tile_record -liberty $folder -out $out] code output
    list $code [file exists $out]
} -result {1 0}

test views-verilog-bit-option "a one-bit record given -bit is refused" -body {
    set folder [scratch views-verilog-bit-option]
    set out [file join $folder shifter.v]
    lassign [drainshift verilog $record -bit $record -out $out] code output
    list $code [regexp {has one bit, so it takes no -bit} $output] [file exists $out]
} -result {1 1 0}

cleanupTests
