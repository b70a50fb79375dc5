# Shared set-up for the test files

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
lappend auto_path [file join $root lib]
package require drainshift

# Run the command line and return exit code and output
proc drainshift {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root bin drainshift] {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 99
        }
        return [list $code $output]
    }
    return [list 0 $output]
}

# Run ngspice on a deck in a folder and return its output
# A deck given as a list of lines is first written there as run.sp.
proc spice {folder {deck ""} {name run.sp}} {
    if {$deck ne ""} {
        set channel [open [file join $folder $name] w]
        puts $channel [join $deck \n]
        close $channel
    }
    catch {exec sh -c "cd '$folder' && exec ngspice -b '$name'" 2>@1} output
    return $output
}

# Make an empty scratch folder for one test
proc scratch {name} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Write the sized cell's netlist into a scratch folder, and return the
# folder and the first lines of a deck that simulates the cell there with
# a 20 fF load at one corner
proc cell_deck {name title section temperature} {
    global root
    set folder [scratch $name]
    lassign [drainshift netlist [file join $root build shifter record.tcl] -out $folder] code output
    if {$code != 0} {
        error "the netlist writer failed: $output"
    }
    return [list $folder [list "* $title" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $section" ".temp $temperature" \
        ".include shifter.spice" ".include operating_point.spice" \
        "Xdut A Y VDDL VDDH VBB 0 shifter" "Cload Y 0 20f"]]
}

