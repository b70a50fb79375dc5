magic
tech sky130A
magscale 1 2
timestamp 1797904820
<< checkpaint >>
rect -1372 -1372 1554 1572
<< nwell >>
rect -112 -112 294 312
<< pmoslvt >>
rect 56 0 126 200
<< pdiff >>
rect 0 188 56 200
rect 0 12 11 188
rect 45 12 56 188
rect 0 0 56 12
rect 126 188 182 200
rect 126 12 137 188
rect 171 12 182 188
rect 126 0 182 12
<< pdiffc >>
rect 11 12 45 188
rect 137 12 171 188
<< poly >>
rect 48 281 134 297
rect 48 247 74 281
rect 108 247 134 281
rect 48 231 134 247
rect 56 200 126 231
rect 56 -26 126 0
<< polycont >>
rect 74 247 108 281
<< locali >>
rect 48 247 74 281
rect 108 247 134 281
rect 11 188 45 204
rect 11 -4 45 12
rect 137 188 171 204
rect 137 -4 171 12
<< viali >>
rect 11 21 45 55
rect 137 145 171 179
<< metal1 >>
rect 131 179 177 200
rect 131 145 137 179
rect 171 145 177 179
rect 131 124 177 145
rect 5 55 51 76
rect 5 21 11 55
rect 45 21 51 55
rect 5 0 51 21
<< end >>
