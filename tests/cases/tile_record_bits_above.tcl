# A sized tile record one bit past the tiler's range
cell shifter8
kit sky130
bits 9
vddl 0.45 0.6
vddh 1.62 1.98
load 2e-14
vbb 0.4
loads limited

device MI1 pfet_01v8_lvt -w 1 -l 0.35 -fingers 4
device MI2 nfet_01v8_lvt -w 1 -l 0.5 -fingers 9
device MN1 nfet_01v8_lvt -w 1 -l 0.5 -fingers 5
device MN2 nfet_01v8_lvt -w 1 -l 0.5 -fingers 5
device MP1 pfet_01v8 -w 1 -l 0.15 -fingers 1
device MP2 pfet_01v8 -w 1 -l 0.15 -fingers 1
device MP3 pfet_01v8 -w 0.42 -l 8 -fingers 1 -series 2
device MP4 pfet_01v8 -w 0.42 -l 8 -fingers 1 -series 2
device MO1 pfet_01v8 -w 0.42 -l 0.15 -fingers 1
device MO2 nfet_01v8 -w 0.42 -l 0.15 -fingers 1
resistor RBB res_xhigh_po_0p35 -l 2.21 -segments 1
