# Sizing of the shifter8 tile

Written by drainshift size from the target shifter8.tcl. Do not edit; run make to renew it.
The figures come from the ngspice runs of the same make at tt, 85 C, in build/shifter8/size. bit_body holds the bit's p-well through its own RBB, pwell the tile's p-well held at the bit's level, resistor_1 to resistor_3 the search for RBB's length, and feed the tile's p-well through the chosen RBB.

## Bit

The tile is 8 bits of the sized one-bit cell shifter, read from build/shifter/record.tcl. Its rows hold the bit's ranges (VDDL 0.45 to 0.6 V, VDDH 1.62 to 1.98 V, 20 fF on each output, VBB 0.4 V), so the bit's sizing would come out the same, and every device of the bit is copied unchanged. No second sizing runs.

## Body-bias resistor

The 8 bits share one p-well behind one RBB, so their junctions' current all runs through it. RBB is sized at tt 85 C, as the bit's is, for the drop that each bit sees in the one-bit cell. Through its own RBB the bit's p-well sits at 0.3878 V, 12.17 mV below VBB, and draws 94.45 nA. Held at that level, the 8 bits' p-well draws 755.63 nA, so RBB must be 12.17 mV / 755.63 nA = 16.10 kohm.

The search measures res_xhigh_po_0p35 at tt 85 C with that drop across it and its body at VSS. Each run spreads lengths over the bracket, and after 3 runs the bracket closed to one 0.01 um step. The length of 2.21 um, whose resistance is nearer, gives 16.07 kohm. Fed through it, the tile's p-well settles at 0.3879 V and draws 756.01 nA, a drop of 12.15 mV, -0.2 % from the bit's. The sizer fails when that differs by more than 5 %.

| quantity at tt 85 C | one-bit cell | tile |
| --- | --- | --- |
| p-well devices' current at the bit's level (nA) | 94.45 | 755.63 |
| p-well level through RBB (V) | 0.3878 | 0.3879 |
| drop across RBB (mV) | 12.17 | 12.15 |
| RBB | 1 segment of l 17.5 um | 1 segment of l 2.21 um |
| resistance, drop over current (kohm) | 128.82 | 16.07 |

The bit's RBB is 8.02 times the tile's.

## What differs from the one-bit cell

| item | shifter | shifter8 | why |
| --- | --- | --- | --- |
| bits | 1 | 8 | the second chip's tile |
| nominal VDDL | 0.5 V | 0.6 V | the corners of each cell's limits set it; the ranges are the same |
| ports | A, Y, VDDL, VDDH, VBB and VSS | A0 to A7, Y0 to Y7, VDDL, VDDH, VBB and VSS | one input and one output per bit |
| deep n-well and p-tap ring | one per bit | one for the tile | the bits share one p-well |
| RBB | l 17.5 um, 1 segment | l 2.21 um, 1 segment | 8 bits' junctions leak through one resistor at the bit's drop |
| devices | as sized | the bit's, unchanged | the rows hold the same ranges |
