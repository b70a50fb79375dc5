# Attempt 5: the plain limiter with a minimum output inverter
#
# Attempt 4 with the output inverter at its minimum width, which cuts the
# crowbar while left rises, and a limiter of 0.42 x 14 um.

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
device MP3 pfet_01v8 -w 0.42 -l 14 -fingers 1
device MP4 pfet_01v8 -w 0.42 -l 14 -fingers 1

# Output inverter on VDDH
device MO1 pfet_01v8 -w 0.42 -l 0.15 -fingers 1
device MO2 nfet_01v8 -w 0.42 -l 0.15 -fingers 1

# Body-bias resistor
resistor RBB res_xhigh_po_0p35 -l 17.5 -segments 8
