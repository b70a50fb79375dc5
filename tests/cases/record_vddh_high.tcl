# VDDH just above 1.98 V
cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.981
load 20e-15
vbb 0.4

