# Datasheet tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set record [file join $root build shifter record.tcl]
set config [file join signoff shifter.toml]
set tile_record [file join $root build shifter8 record.tcl]
set tile_config [file join signoff shifter8.toml]
set case [file join $cases datasheet]

# Copy one of the case's figure files into a folder, with lines changed
proc rewrite {name folder changes} {
    global case
    set text [::drainshift::sizer::Text [file join $case $name] figures]
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "the case's $name holds no line that matches $pattern"
        }
    }
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

# Copy the case's figures, the tile's figures and the static log into a
# folder, with lines changed
proc case_copy {name changes {tile_changes {}}} {
    global case
    set folder [scratch datasheet-$name]
    file mkdir [file join $folder static tt]
    file copy [file join $case static tt run.log] [file join $folder static tt run.log]
    rewrite values.csv $folder $changes
    rewrite tile_values.csv $folder $tile_changes
    return $folder
}

# Write a datasheet from a folder's figures, from the repository's root
proc sheet {folder args} {
    global root record config tile_record tile_config
    set here [pwd]
    cd $root
    try {
        return [drainshift datasheet $record -values [file join $folder values.csv] -config $config \
            -tile-record $tile_record -tile-values [file join $folder tile_values.csv] -tile-config $tile_config \
            -out [file join $folder datasheet.md] {*}$args]
    } finally {
        cd $here
    }
}

# Return the specification table's row of one name, split into its cells
proc spec_row {folder name} {
    foreach line [split [::drainshift::sizer::Text [file join $folder datasheet.md] datasheet] \n] {
        if {[string match "| $name | *" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "the datasheet has no row $name"
}

# Return the tile's specification table's row of one name, split into its cells
proc tile_row {folder name} {
    set inside 0
    foreach line [split [::drainshift::sizer::Text [file join $folder datasheet.md] datasheet] \n] {
        if {[string match "### Specification of the tile" $line]} {
            set inside 1
        } elseif {$inside && [string match "| $name | *" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "the datasheet's tile table has no row $name"
}

# Return the datasheet's table rows that give a figure but no run of the Runs table
proc unnamed_figures {path} {
    set lines [split [::drainshift::sizer::Text $path datasheet] \n]

    # Read the run names from the Runs table
    set names {}
    set section ""
    foreach line $lines {
        if {[regexp {^## (.*)$} $line -> section]} {
            continue
        }
        if {$section eq "Runs" && [regexp {^\| ([^|]+?) \| } $line -> name] && $name ni {run ---}} {
            lappend names [regsub {, \S+$} $name ""]
        }
    }
    if {![llength $names]} {
        return [list "no Runs table"]
    }

    # Check every row with a figure in the other tables
    set unnamed {}
    set header 1
    set section ""
    foreach line $lines {
        if {[regexp {^## (.*)$} $line -> section]} {
            continue
        }
        if {$section eq "Runs" || ![string match |* $line]} {
            set header 1
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {$header} {
            set column [lsearch -exact $cells run]
            set header 0
            continue
        }
        if {[string match ---* [lindex $cells 0]]} {
            continue
        }
        set run [expr {$column < 0 ? "" : [regsub {, .*$} [lindex $cells $column] ""]}]
        set figures [regexp {[0-9]} [join [expr {$column < 0 ? $cells : [lreplace $cells $column $column]}]]]
        if {$figures && $run ni $names} {
            lappend unnamed $line
        }
    }
    return $unnamed
}

test datasheet-case "the case's figures give a datasheet with every row of the specification" -body {
    set folder [case_copy case {}]
    lassign [sheet $folder] code output
    set rows [::drainshift::datasheet::rows [file join $root $config]]
    set found [lmap row $rows {expr {[catch {spec_row $folder [dict get $row name]}] ? [dict get $row name] : [continue]}}]
    list $code [llength $rows] $found
} -result {0 16 {}}

test datasheet-runs "every figure of the case's datasheet names its run" -body {
    set folder [case_copy runs {}]
    sheet $folder
    unnamed_figures [file join $folder datasheet.md]
} -result {}

test datasheet-committed-runs "every figure of the committed datasheet names its run" -body {
    unnamed_figures [file join $root doc datasheet.md]
} -result {}

test datasheet-unnamed-figure "a table row with a figure and no run is found" -body {
    set folder [case_copy unnamed {}]
    sheet $folder
    set path [file join $folder datasheet.md]
    set text [::drainshift::sizer::Text $path datasheet]
    regsub -line {^(\| VDDL \| 0\.45 V \| 0\.6 V \|) sizing \|$} $text {\1 |} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    unnamed_figures $path
} -result {{| VDDL | 0.45 V | 0.6 V | |}}

test datasheet-worst-last "the greatest delay is the worst when it comes last" -body {
    set folder [case_copy worst-last {}]
    sheet $folder
    lrange [spec_row $folder delay_rise] 3 5
} -result {30 ns {fs temp=0 vdd=1.98 vddl=0.5}}

test datasheet-worst-first "the greatest delay is the worst when it comes first" -body {
    set folder [case_copy worst-first {
        {^delay_rise,tt temp=27 vdd=1.8 vddl=0.5,10.0,} {delay_rise,tt temp=27 vdd=1.8 vddl=0.5,31.0,}
    }]
    sheet $folder
    lrange [spec_row $folder delay_rise] 3 5
} -result {31 ns {tt temp=27 vdd=1.8 vddl=0.5}}

test datasheet-gate-area "A's gate area from the record equals the one that Magic extracts into the LEF" -body {
    set folder [scratch datasheet-gate]
    set abstract [file join $folder shifter.lef]
    drainshift lef $record -out $abstract
    set text [::drainshift::sizer::Text $abstract LEF]
    regexp {PIN A\s+DIRECTION INPUT ;\s+USE SIGNAL ;\s+ANTENNAGATEAREA (\S+) ;} $text -> drawn
    set sized [::drainshift::datasheet::gate_area [::drainshift::record::read $record] A]
    puts "  A's gate area: record [format %.3f $sized] um2, LEF $drawn um2"
    expr {abs($sized - $drawn) / $drawn < 0.01}
} -result 1

test datasheet-least "a row with a lower limit takes its least figure, in either order" -body {
    set rows {{name level about "a level" unit V stretch 0 min 1.5}}
    lmap figures {{2.0 1.6} {1.6 2.0}} {
        set values [lmap figure $figures {
            dict create row level where "at $figure" value $figure unit V netlist layout
        }]
        set row [lindex [::drainshift::datasheet::judge $rows $values] 0]
        list [dict get $row worst] [dict get $row where] [format %.2f [dict get $row margin]] [dict get $row status]
    }
} -result {{1.6 {at 1.6} 0.10 met} {1.6 {at 1.6} 0.10 met}}

test datasheet-just-past "a figure just past its limit is printed as missed" -body {
    set folder [case_copy past {{^delay_fall,(.*),27.9,ns,} {delay_fall,\1,40.001,ns,}}]
    lassign [sheet $folder] code output
    set row [spec_row $folder delay_fall]
    list $code [lindex $row 3] [lindex $row 7] [regexp -line {^delay_fall .* missed$} $output]
} -result {0 40 missed 1}

test datasheet-just-within "a figure just within its limit is printed as met" -body {
    set folder [case_copy within {{^delay_fall,(.*),27.9,ns,} {delay_fall,\1,39.999,ns,}}]
    sheet $folder
    lindex [spec_row $folder delay_fall] 7
} -result met

test datasheet-stretch-missed "a stretch row past its limit is printed as a missed stretch row" -body {
    set folder [case_copy stretch {}]
    sheet $folder
    lrange [spec_row $folder vddl_min] 6 7
} -result {{-0.034 (-8 %)} {missed (stretch)}}

# Each garbled or missing input fails and writes no datasheet
foreach {name changes pattern} {
    no-header {{^row,where,value,unit,netlist$} {row,where,value,unit}}
        {starts with 'row,where,value,unit', not 'row,where,value,unit,netlist'}
    short-line {{^energy,tt temp=0,214.0,fJ,layout$} {energy,tt temp=0,214.0,fJ}}
        {line 11 of .* has 4 fields, not 5}
    not-number {{^energy,tt temp=0,214.0,} {energy,tt temp=0,lots,}}
        {line 11 of .* gives 'lots', which is not a number}
    no-row-name {{^energy,tt temp=0,} {,tt temp=0,}}
        {line 11 of .* names no row}
    missing-row {{^input_high,.*\n} {}}
        {hold no value of the row input_high}
    unknown-row {{^area,} {footprint,}}
        {hold the row footprint, which the specification does not have}
    wrong-unit {{^energy,tt temp=0,214.0,fJ,} {energy,tt temp=0,214.0,pJ,}}
        {the row energy has a figure in 'pJ', where the specification gives 'fJ'}
    only-header {{^conversion(.|\n)*} {}}
        {holds no figures}
} {
    test datasheet-refuses-$name "figures with $name fail and write nothing" -body {
        set folder [case_copy $name $changes]
        lassign [sheet $folder] code output
        list $code [regexp $pattern $output] [file exists [file join $folder datasheet.md]]
    } -result {1 1 0}
}

test datasheet-tile-case "the tile's figures give a table with every row of the tile's specification" -body {
    set folder [case_copy tile-case {}]
    lassign [sheet $folder] code output
    set rows [::drainshift::datasheet::rows [file join $root $tile_config]]
    set found [lmap row $rows {expr {[catch {tile_row $folder [dict get $row name]}] ? [dict get $row name] : [continue]}}]
    list $code [llength $rows] $found
} -result {0 13 {}}

test datasheet-tile-worst-last "the tile's greatest delay is the worst when it comes last" -body {
    set folder [case_copy tile-worst-last {}]
    sheet $folder
    lrange [tile_row $folder delay_rise] 3 5
} -result {33 ns {fs temp=0 vdd=1.98 vddl=0.5}}

test datasheet-tile-worst-first "the tile's greatest delay is the worst when it comes first" -body {
    set folder [case_copy tile-worst-first {} {
        {^delay_rise,tt temp=27 vdd=1.8 vddl=0.5,12.0,} {delay_rise,tt temp=27 vdd=1.8 vddl=0.5,34.0,}
    }]
    sheet $folder
    lrange [tile_row $folder delay_rise] 3 5
} -result {34 ns {tt temp=27 vdd=1.8 vddl=0.5}}

test datasheet-tile-beside "each tile row sits beside the one-bit cell's worst of that row, and a row of the tile alone beside nothing" -body {
    set folder [case_copy tile-beside {}]
    sheet $folder
    list [lrange [tile_row $folder delay_rise] 8 10] [lrange [tile_row $folder pwell_swing] 8 10]
} -result {{{tile sign-off, layout} 30 {sign-off, layout}} {{tile sign-off, layout} {} {}}}

test datasheet-tile-area "the tile's area is given per bit beside the one-bit cell's" -body {
    set folder [case_copy tile-area {}]
    sheet $folder
    regexp -inline {covers \S+ um2 \(tile sign-off, the row area\), or \S+ um2 per bit\. That is \S+ of the \S+ um2} \
        [::drainshift::sizer::Text [file join $folder datasheet.md] datasheet]
} -result {{covers 2344 um2 (tile sign-off, the row area), or 292.9 um2 per bit. That is 0.45 of the 647.2 um2}}

test datasheet-tile-just-past "a tile figure just past its limit is printed as missed" -body {
    set folder [case_copy tile-past {} {{^pwell_swing,(ss .*),120.0,mV,} {pwell_swing,\1,200.001,mV,}}]
    lassign [sheet $folder] code output
    set row [tile_row $folder pwell_swing]
    list $code [lindex $row 3] [lindex $row 7] [regexp -line {^shifter8 pwell_swing .* missed$} $output]
} -result {0 200 missed 1}

test datasheet-tile-just-within "a tile figure just within its limit is printed as met" -body {
    set folder [case_copy tile-within {} {{^pwell_swing,(ss .*),120.0,mV,} {pwell_swing,\1,199.999,mV,}}]
    sheet $folder
    lindex [tile_row $folder pwell_swing] 7
} -result met

# Each garbled tile figure file fails and writes no datasheet
foreach {name changes pattern} {
    no-header {{^row,where,value,unit,netlist$} {row,where,value}}
        {tile_values.csv starts with 'row,where,value', not 'row,where,value,unit,netlist'}
    short-line {{^energy,tt temp=0,230.0,fJ,layout$} {energy,tt temp=0,230.0,fJ}}
        {line 12 of .*tile_values.csv has 4 fields, not 5}
    not-number {{^pwell_swing,ss (.*),120.0,} {pwell_swing,ss \1,nan,}}
        {line 20 of .*tile_values.csv gives 'nan', which is not a number}
    missing-row {{^pwell_swing,.*\npwell_swing,.*\n} {}}
        {tile_values.csv against signoff/shifter8.toml: .*hold no value of the row pwell_swing}
    unknown-row {{^area,} {footprint,}}
        {tile_values.csv against .*hold the row footprint, which the specification does not have}
    wrong-unit {{^pwell_swing,ss (.*),mV,} {pwell_swing,ss \1,V,}}
        {the row pwell_swing has a figure in 'V', where the specification gives 'mV'}
} {
    test datasheet-refuses-tile-$name "tile figures with $name fail and write nothing" -body {
        set folder [case_copy tile-$name {} $changes]
        lassign [sheet $folder] code output
        list $code [regexp $pattern $output] [file exists [file join $folder datasheet.md]]
    } -result {1 1 0}
}

test datasheet-refuses-tile-missing "a missing tile values.csv fails and writes nothing" -body {
    set folder [case_copy tile-missing {}]
    file delete [file join $folder tile_values.csv]
    lassign [sheet $folder] code output
    list $code [regexp {the sign-off figures .*tile_values.csv does not exist} $output] [file exists [file join $folder datasheet.md]]
} -result {1 1 0}

test datasheet-refuses-tile-config "a missing tile configuration fails and writes nothing" -body {
    set folder [case_copy tile-config {}]
    lassign [sheet $folder -tile-config [file join $folder none.toml]] code output
    list $code [regexp {the sign-off configuration \S+/none.toml does not exist} $output] [file exists [file join $folder datasheet.md]]
} -result {1 1 0}

test datasheet-refuses-tile-record "a missing tile record fails and writes nothing" -body {
    set folder [case_copy tile-record {}]
    lassign [sheet $folder -tile-record [file join $folder none.tcl]] code output
    list $code [regexp {record \S+/none.tcl does not exist} $output] [file exists [file join $folder datasheet.md]]
} -result {1 1 0}

test datasheet-refuses-one-bit-tile "a one-bit record given as the tile's fails and writes nothing" -body {
    set folder [case_copy one-bit-tile {}]
    lassign [sheet $folder -tile-record $record] code output
    list $code [regexp {the tile's record \S+/shifter/record.tcl has one bit} $output] [file exists [file join $folder datasheet.md]]
} -result {1 1 0}

test datasheet-refuses-missing "a missing values.csv fails and writes nothing" -body {
    set folder [case_copy missing {}]
    file delete [file join $folder values.csv]
    lassign [sheet $folder] code output
    list $code [regexp {the sign-off figures .*values.csv does not exist} $output] [file exists [file join $folder datasheet.md]]
} -result {1 1 0}

test datasheet-refuses-static "a static bench log without the VDDL current fails" -body {
    set folder [case_copy static {}]
    set log [file join $folder static tt run.log]
    set text [::drainshift::sizer::Text $log log]
    set channel [open $log w]
    puts -nonewline $channel [regsub -line {^iddl_high_na = .*$} $text {}]
    close $channel
    lassign [sheet $folder] code output
    list $code [regexp {gives no iddl_high_na} $output] [file exists [file join $folder datasheet.md]]
} -result {1 1 0}

test datasheet-refuses-libraries "a folder without the timing views' libraries fails and writes nothing" -body {
    set folder [case_copy libraries {}]
    lassign [sheet $folder -liberty [file join $folder none]] code output
    list $code [regexp {the library of tt \S+/none/tt/shifter.lib does not exist} $output] \
        [file exists [file join $folder datasheet.md]]
} -result {1 1 0}

cleanupTests
