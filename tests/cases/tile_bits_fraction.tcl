# A tile's target whose bit count is not whole
cell shifter8
kit sky130
bits 8.5
slice shifter
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited
