# Attempt 1: the first cell, plain limiter and short pull-downs
#
# The sizes that drainshift size set from the default target before the
# load study. drainshift size --grid sweeps its pull-down width and limiter
# length around its other devices (DR12).

cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited

# Input inverter on VDDL
device MI1 pfet_01v8_lvt -w 1 -l 0.35 -fingers 4
device MI2 nfet_01v8_lvt -w 1 -l 0.15 -fingers 1

# Forward-biased pull-downs
device MN1 nfet_01v8_lvt -w 1 -l 0.15 -fingers 17
device MN2 nfet_01v8_lvt -w 1 -l 0.15 -fingers 17

# Cross-coupled loads and their limiters
device MP1 pfet_01v8 -w 1 -l 0.15 -fingers 1
device MP2 pfet_01v8 -w 1 -l 0.15 -fingers 1
device MP3 pfet_01v8 -w 0.42 -l 16 -fingers 1
device MP4 pfet_01v8 -w 0.42 -l 16 -fingers 1

# Output inverter on VDDH
device MO1 pfet_01v8 -w 1 -l 0.15 -fingers 1
device MO2 nfet_01v8 -w 1 -l 0.15 -fingers 1

# Body-bias resistor
resistor RBB res_xhigh_po_0p35 -l 17.5 -segments 5
