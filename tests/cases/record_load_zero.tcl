# Load of zero
cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 0
vbb 0.4

