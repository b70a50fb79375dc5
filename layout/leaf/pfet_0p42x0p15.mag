magic
tech sky130A
magscale 1 2
timestamp 1797904820
<< checkpaint >>
rect -1232 1386 1374 1441
rect -1302 -1302 1444 1386
<< nwell >>
rect -42 -42 184 126
<< pmos >>
rect 56 0 86 84
<< pdiff >>
rect 0 72 56 84
rect 0 12 11 72
rect 45 12 56 72
rect 0 0 56 12
rect 86 72 142 84
rect 86 12 97 72
rect 131 12 142 72
rect 86 0 142 12
<< pdiffc >>
rect 11 12 45 72
rect 97 12 131 72
<< poly >>
rect 28 165 114 181
rect 28 131 54 165
rect 88 131 114 165
rect 28 115 114 131
rect 56 84 86 115
rect 56 -26 86 0
<< polycont >>
rect 54 131 88 165
<< locali >>
rect 28 131 54 165
rect 88 131 114 165
rect 11 72 45 88
rect 11 -4 45 12
rect 97 72 131 88
rect 97 -4 131 12
<< viali >>
rect 11 21 45 55
rect 97 29 131 63
<< metal1 >>
rect 5 55 51 76
rect 5 21 11 55
rect 45 21 51 55
rect 5 0 51 21
rect 91 63 137 84
rect 91 29 97 63
rect 131 29 137 63
rect 91 8 137 29
<< end >>
