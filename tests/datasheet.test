# Datasheet tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set record [file join $root build shifter record.tcl]
set config [file join signoff shifter.toml]
set case [file join $cases datasheet]

# Copy the case's figures and static log into a folder, with lines changed
proc case_copy {name changes} {
    global case
    set folder [scratch datasheet-$name]
    file mkdir [file join $folder static tt]
    file copy [file join $case static tt run.log] [file join $folder static tt run.log]
    set text [::drainshift::sizer::Text [file join $case values.csv] figures]
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "the case's figures hold no line that matches $pattern"
        }
    }
    set channel [open [file join $folder values.csv] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Write a datasheet from a folder's figures, from the repository's root
proc sheet {folder args} {
    global root record config
    set here [pwd]
    cd $root
    try {
        return [drainshift datasheet $record -values [file join $folder values.csv] -config $config \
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
