# drainshift package index
package ifneeded drainshift 0.1 [list apply {{dir} {
    foreach file {record netlist runs characterise model report sizer check capacitance grid liberty views pins datasheet tile cli} {
        source [file join $dir $file.tcl]
    }
    package provide drainshift 0.1
}} $dir]
