# drainshift test runner
#
# Runs every tests/*.test file, or those that -file PATTERN names, in its
# own tclsh and adds up the tcltest totals. A test listed in
# tests/misses.txt is a known miss: it is reported but does not fail the
# run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Read the listed misses
set misses {}
set list [file join $here misses.txt]
if {[file exists $list]} {
    set channel [open $list r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set skipped 0
set missed {}
set broken {}

# Select the files
set pattern *.test
set index [lsearch -exact $argv -file]
if {$index >= 0} {
    set pattern [lindex $argv $index+1]
}
set paths [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $paths]} {
    puts "no test file matches $pattern"
    exit 1
}

# Run each file
foreach path $paths {
    set name [file tail $path]
    puts "running $name"
    set status [catch {exec [info nameofexecutable] $path -verbose e 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skip bad]} {
        puts "$name: no tcltest totals, counted as one failure"
        incr failed
        lappend broken $name
        continue
    }
    incr passed $ok
    incr skipped $skip

    # Split failures into listed misses and real ones
    foreach {all test} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$test in $misses} {
            lappend missed $test
        } else {
            incr failed
            lappend broken $test
        }
    }
    set counted [llength [regexp -all -inline {==== \S+ FAILED} $output]]
    if {$counted != $bad} {
        puts "$name: $bad failures reported but $counted named, counted as one failure"
        incr failed
        lappend broken $name
    }
}

if {[llength $missed]} {
    puts "listed misses, not counted as failures: [join $missed {, }]"
}
if {[llength $broken]} {
    puts "failed: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
