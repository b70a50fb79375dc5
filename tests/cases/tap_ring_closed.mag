magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 0 0 2000 1600
<< nwell >>
rect -80 -80 2080 400
rect -80 1200 2080 1680
rect -80 400 400 1200
rect 1600 400 2080 1200
<< pwell >>
rect 400 400 1600 1200
<< psubdiff >>
rect 480 480 1520 576
rect 480 1024 1520 1120
rect 480 576 576 1024
rect 1424 576 1520 1024
<< nsubdiff >>
rect 0 0 2000 96
rect 0 1504 2000 1600
rect 0 96 96 1504
rect 1904 96 2000 1504
use nfet_lvt_finger nfet_lvt_finger_0
timestamp 0
transform 1 0 900 0 1 650
box 0 0 142 288
<< end >>
