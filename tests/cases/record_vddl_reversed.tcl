# VDDL range given high to low
cell shifter
kit sky130
vddl 0.6 0.45
vddh 1.62 1.98
load 20e-15
vbb 0.4

