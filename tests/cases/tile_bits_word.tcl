# A tile's target whose bit count is a word
cell shifter8
kit sky130
bits eight
slice shifter
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited
