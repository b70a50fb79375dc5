# One-bit shifter target
#
# Widths and lengths are per finger in um, and each finger is drawn from
# its leaf. drainshift size sets the finger counts of MN1 and MN2, MI1 and
# MI2, MP3 and MP4, MO1 and MO2 and the segments of RBB, so the counts
# here are where it starts. The lengths and the limiter stack come from
# the load study in the sizing attempts record.

cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited

# Input inverter on VDDL
device MI1 pfet_01v8_lvt -w 1.0 -l 0.35 -fingers 1
device MI2 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 1

# Forward-biased pull-downs
device MN1 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 4
device MN2 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 4

# Cross-coupled loads and their limiters, each a stack of two stages
device MP1 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MP2 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MP3 pfet_01v8 -w 0.42 -l 8 -fingers 1 -series 2
device MP4 pfet_01v8 -w 0.42 -l 8 -fingers 1 -series 2

# Output inverter on VDDH
device MO1 pfet_01v8 -w 0.42 -l 0.15 -fingers 1
device MO2 nfet_01v8 -w 0.42 -l 0.15 -fingers 1

# Body-bias resistor
resistor RBB res_xhigh_po_0p35 -l 17.5 -segments 8
