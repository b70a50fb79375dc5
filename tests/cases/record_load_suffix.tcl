# Load with a SPICE suffix, which the record does not read
cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20f
vbb 0.4

