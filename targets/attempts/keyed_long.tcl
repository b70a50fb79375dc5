# Attempt 3: bypasses keyed by the output phase, with long-channel pull-downs
#
# Attempt 2 with pull-downs of L = 0.5 um, four input PMOS fingers, the
# keying inverters shortened and MB2 made weaker, to save energy.

cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads bypassed

# Input inverter on VDDL
device MI1 pfet_01v8_lvt -w 1.0 -l 0.35 -fingers 4
device MI2 nfet_01v8_lvt -w 1.0 -l 0.25 -fingers 4

# Forward-biased pull-downs
device MN1 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 4
device MN2 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 4

# Cross-coupled loads, their limiters and the limiters' bypasses
device MP1 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MP2 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MP3 pfet_01v8 -w 0.42 -l 20 -fingers 1 -series 2
device MP4 pfet_01v8 -w 0.42 -l 20 -fingers 1 -series 2
device MB1 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MB2 pfet_01v8 -w 0.42 -l 4 -fingers 1

# Output inverter on VDDH
device MO1 pfet_01v8 -w 1.0 -l 0.15 -fingers 1
device MO2 nfet_01v8 -w 1.0 -l 0.15 -fingers 1

# Keying inverters
device MY1 pfet_01v8 -w 0.42 -l 0.15 -fingers 1
device MY2 nfet_01v8 -w 0.42 -l 1 -fingers 1
device MD1 pfet_01v8 -w 0.42 -l 0.15 -fingers 1
device MD2 nfet_01v8 -w 0.42 -l 0.15 -fingers 1

# Body-bias resistor
resistor RBB res_xhigh_po_0p35 -l 17.5 -segments 8
