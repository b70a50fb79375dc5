# A stack of no devices
cell shifter
kit sky130
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
device MP3 pfet_01v8 -w 0.42 -l 8 -fingers 1 -series 0
