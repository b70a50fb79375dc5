# Attempt 4: the plain limiter with long-channel pull-downs
#
# The keyed bypasses are dropped. Pull-downs of L = 0.5 um carry about four
# times the current of L = 0.15 um at fs, 0 C and VGS 0.45 V for the same
# drain capacitance, so one plain limiter of 0.42 x 16 um converts with four
# fingers and still lifts left fast. The input NMOS is eight fingers of the
# same length, and the output inverter keeps its 1 um fingers.

cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited

# Input inverter on VDDL
device MI1 pfet_01v8_lvt -w 1.0 -l 0.35 -fingers 4
device MI2 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 8

# Forward-biased pull-downs
device MN1 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 4
device MN2 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 4

# Cross-coupled loads and their limiters
device MP1 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MP2 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MP3 pfet_01v8 -w 0.42 -l 16 -fingers 1
device MP4 pfet_01v8 -w 0.42 -l 16 -fingers 1

# Output inverter on VDDH
device MO1 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MO2 nfet_01v8 -w 1.0 -l 0.15 -fingers 1

# Body-bias resistor
resistor RBB res_xhigh_po_0p35 -l 17.5 -segments 8
