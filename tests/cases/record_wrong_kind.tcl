# A pull-down of the wrong kind, with the rest of the cell missing
cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
device MN1 nfet_01v8 -w 1.0 -l 0.15 -fingers 8
