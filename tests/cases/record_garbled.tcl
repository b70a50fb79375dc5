# A record cut off inside a brace
cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
device MN1 nfet_01v8_lvt -w 1.0 -l 0.15 -fingers 8 {
