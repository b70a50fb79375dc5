magic
tech sky130A
magscale 1 2
timestamp 1797878661
<< checkpaint >>
rect -1260 -1260 1356 1356
<< psubdiff >>
rect 0 65 96 96
rect 0 31 31 65
rect 65 31 96 65
rect 0 0 96 31
<< psubdiffcont >>
rect 31 31 65 65
<< locali >>
rect 0 65 96 96
rect 0 31 31 65
rect 65 31 96 65
rect 0 0 96 31
<< viali >>
rect 31 31 65 65
<< metal1 >>
rect 0 65 96 96
rect 0 31 31 65
rect 65 31 96 65
rect 0 0 96 31
<< end >>
