# A kit that is not on this machine
cell shifter
kit nokit
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4

