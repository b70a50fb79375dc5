magic
tech sky130A
magscale 1 2
timestamp 1797878661
<< checkpaint >>
rect 353 1386 2959 1441
rect -1302 -1302 4614 1386
<< nwell >>
rect -42 -42 3354 126
<< pmos >>
rect 56 0 3256 84
<< pdiff >>
rect 0 72 56 84
rect 0 12 11 72
rect 45 12 56 72
rect 0 0 56 12
rect 3256 72 3312 84
rect 3256 12 3267 72
rect 3301 12 3312 72
rect 3256 0 3312 12
<< pdiffc >>
rect 11 12 45 72
rect 3267 12 3301 72
<< poly >>
rect 1613 165 1699 181
rect 1613 131 1639 165
rect 1673 131 1699 165
rect 1613 115 1699 131
rect 56 84 3256 115
rect 56 -26 3256 0
<< polycont >>
rect 1639 131 1673 165
<< locali >>
rect 1613 131 1639 165
rect 1673 131 1699 165
rect 11 72 45 88
rect 11 -4 45 12
rect 3267 72 3301 88
rect 3267 -4 3301 12
<< viali >>
rect 11 21 45 55
rect 3267 29 3301 63
<< metal1 >>
rect 5 55 51 76
rect 5 21 11 55
rect 45 21 51 55
rect 5 0 51 21
rect 3261 63 3307 84
rect 3261 29 3267 63
rect 3301 29 3307 63
rect 3261 8 3307 29
<< end >>
