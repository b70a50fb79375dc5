# A tile's target that gives its bit count twice
cell shifter8
kit sky130
bits 8
bits 8
slice shifter
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited
