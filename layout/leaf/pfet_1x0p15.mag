magic
tech sky130A
magscale 1 2
timestamp 1797904820
<< checkpaint >>
rect -1232 1496 1374 1557
rect -1296 -1296 1438 1496
<< nwell >>
rect -36 -36 178 236
<< pmos >>
rect 56 0 86 200
<< pdiff >>
rect 0 188 56 200
rect 0 12 11 188
rect 45 12 56 188
rect 0 0 56 12
rect 86 188 142 200
rect 86 12 97 188
rect 131 12 142 188
rect 86 0 142 12
<< pdiffc >>
rect 11 12 45 188
rect 97 12 131 188
<< poly >>
rect 28 281 114 297
rect 28 247 54 281
rect 88 247 114 281
rect 28 231 114 247
rect 56 200 86 231
rect 56 -26 86 0
<< polycont >>
rect 54 247 88 281
<< locali >>
rect 28 247 54 281
rect 88 247 114 281
rect 11 188 45 204
rect 11 -4 45 12
rect 97 188 131 204
rect 97 -4 131 12
<< viali >>
rect 11 21 45 55
rect 97 145 131 179
<< metal1 >>
rect 91 179 137 200
rect 91 145 97 179
rect 131 145 137 179
rect 91 124 137 145
rect 5 55 51 76
rect 5 21 11 55
rect 45 21 51 55
rect 5 0 51 21
<< end >>
