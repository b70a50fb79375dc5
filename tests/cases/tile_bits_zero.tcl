# A tile's target one bit below the tiler's range
cell shifter8
kit sky130
bits 0
slice shifter
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited
