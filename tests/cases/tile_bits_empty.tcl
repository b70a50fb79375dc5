# A tile's target whose bits word has no value
cell shifter8
kit sky130
bits
slice shifter
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited
