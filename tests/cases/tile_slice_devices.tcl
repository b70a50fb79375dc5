# A tile's target that gives a device of its own
cell shifter8
kit sky130
bits 8
slice shifter
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
device MN1 nfet_01v8_lvt -w 1.0 -l 0.5 -fingers 6
