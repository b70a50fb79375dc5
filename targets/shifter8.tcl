# Eight-bit tile target
#
# The second chip's tile: eight one-bit slices in one shared deep n-well,
# behind one p-tap ring and one body-bias resistor. Its core runs at a
# nominal VDDL of 0.6 V, as the corners of the tile's limits set it, but
# its rows hold the one-bit cell's ranges, so the bit is the one-bit cell
# as sized. slice names that cell, and drainshift size reads its sized
# record from build/shifter/record.tcl unless -bit RECORD names another.
# The target gives no devices. drainshift size copies the bit's devices
# unchanged and sizes only RBB, one segment for the whole tile.

cell shifter8
kit sky130
bits 8
slice shifter
vddl 0.45 0.6
vddh 1.62 1.98
load 20e-15
vbb 0.4
loads limited
