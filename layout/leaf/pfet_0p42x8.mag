magic
tech sky130A
magscale 1 2
timestamp 1797906762
<< checkpaint >>
rect -447 1386 2159 1441
rect -1302 -1302 3014 1386
<< nwell >>
rect -42 -42 1754 126
<< pmos >>
rect 56 0 1656 84
<< pdiff >>
rect 0 72 56 84
rect 0 12 11 72
rect 45 12 56 72
rect 0 0 56 12
rect 1656 72 1712 84
rect 1656 12 1667 72
rect 1701 12 1712 72
rect 1656 0 1712 12
<< pdiffc >>
rect 11 12 45 72
rect 1667 12 1701 72
<< poly >>
rect 813 165 899 181
rect 813 131 839 165
rect 873 131 899 165
rect 813 115 899 131
rect 56 84 1656 115
rect 56 -26 1656 0
<< polycont >>
rect 839 131 873 165
<< locali >>
rect 813 131 839 165
rect 873 131 899 165
rect 11 72 45 88
rect 11 -4 45 12
rect 1667 72 1701 88
rect 1667 -4 1701 12
<< viali >>
rect 11 21 45 55
rect 1667 29 1701 63
<< metal1 >>
rect 5 55 51 76
rect 5 21 11 55
rect 45 21 51 55
rect 5 0 51 21
rect 1661 63 1707 84
rect 1661 29 1667 63
rect 1701 29 1707 63
rect 1661 8 1707 29
<< end >>
