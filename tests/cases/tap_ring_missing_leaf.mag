magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 0 0 2000 1600
use nosuchleaf nosuchleaf_0
timestamp 0
transform 1 0 900 0 1 650
box 0 0 142 288
<< end >>
