# Command-line front end

namespace eval ::drainshift::cli {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage {usage: drainshift COMMAND [options]

Commands:
  netlist RECORD [-out FOLDER]   write the schematic and operating point (default build/CELL)
  layout RECORD [-out FOLDER]    tile the layout in Magic (default build/CELL)
  record RECORD                  read and check a sizing record, and print it
  help                           print this text}
}

# Split -key value options from the words
proc ::drainshift::cli::Options {words allowed} {
    set positional {}
    set options {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {[string match -* $word]} {
            if {$word ni $allowed} {
                error "unknown option $word"
            }
            if {![llength $words]} {
                error "option $word needs a value"
            }
            set words [lassign $words value]
            dict set options $word $value
        } else {
            lappend positional $word
        }
    }
    return [list $positional $options]
}

proc ::drainshift::cli::Record {positional} {
    if {[llength $positional] != 1} {
        error "give exactly one sizing record"
    }
    set record [::drainshift::record::read [lindex $positional 0]]
    ::drainshift::netlist::match $record
    return $record
}

proc ::drainshift::cli::Folder {record options} {
    if {[dict exists $options -out]} {
        return [dict get $options -out]
    }
    return [file join build [dict get $record cell]]
}

# Run one command and return its exit code
proc ::drainshift::cli::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        "" - help - -h - --help {
            puts $usage
            return [expr {$command eq "" ? 2 : 0}]
        }
        netlist {
            lassign [Options $arguments {-out}] positional options
            set record [Record $positional]
            foreach path [::drainshift::netlist::write $record [Folder $record $options]] {
                puts "wrote $path"
            }
        }
        layout {
            lassign [Options $arguments {-out}] positional options
            set record [Record $positional]
            set folder [Folder $record $options]
            variable root
            set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
            set layout [file join $folder [dict get $record cell].mag]
            set ::env(DRAINSHIFT_RECORD) [file normalize [dict get $record source]]
            set ::env(DRAINSHIFT_OUT) [file normalize $folder]
            file mkdir $folder
            file delete $layout

            # Run Magic with its chatter in a log
            set log [file join $folder tile.log]
            set failed [catch {
                exec magic -dnull -noconsole -rcfile $rc [file join $root layout tile.tcl] \
                    < /dev/null > $log 2>@1
            }]

            # Magic exits 0 even when it cannot read the script, so check the file too
            if {$failed || ![file exists $layout]} {
                set channel [open $log r]
                set lines [lsearch -all -inline [split [::read $channel] \n] tile:*]
                close $channel
                if {![llength $lines]} {
                    set lines [list "the tiler wrote no $layout"]
                }
                error "[join $lines \n] (Magic's output is in $log)"
            }
            puts "wrote $layout"
        }
        record {
            lassign [Options $arguments {}] positional options
            set record [Record $positional]
            dict for {key value} $record {
                puts [list $key $value]
            }
        }
        default {
            error "unknown command $command (try drainshift help)"
        }
    }
    return 0
}
