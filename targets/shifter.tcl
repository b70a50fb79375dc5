# One-bit shifter target
#
# Widths and lengths are per finger in um, and each finger is drawn from
# its leaf. drainshift size sets the finger counts of MN1 and MN2, MP3 and
# MP4, MI1, MO1 and MO2 and the segments of RBB, so the counts here are
# the plan's probe sizes, from which it starts.

cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4

# Input inverter on VDDL
device MI1 pfet_01v8_lvt -w 1.0 -l 0.35 -fingers 1
device MI2 nfet_01v8_lvt -w 1.0 -l 0.15 -fingers 1

# Forward-biased pull-downs
device MN1 nfet_01v8_lvt -w 1.0 -l 0.15 -fingers 8
device MN2 nfet_01v8_lvt -w 1.0 -l 0.15 -fingers 8

# Cross-coupled loads and their limiters
device MP1 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MP2 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MP3 pfet_01v8 -w 0.42 -l 16 -fingers 1
device MP4 pfet_01v8 -w 0.42 -l 16 -fingers 1

# Output inverter on VDDH
device MO1 pfet_01v8 -w 1.0 -l 0.15 -fingers 2
device MO2 nfet_01v8 -w 1.0 -l 0.15 -fingers 1

# Body-bias resistor
resistor RBB res_xhigh_po_0p35 -l 17.5 -segments 8
