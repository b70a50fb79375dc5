magic
tech sky130A
timestamp 1797878662
<< checkpaint >>
rect -630 -630 665 2796
<< xpolycontact >>
rect 0 1950 35 2166
rect 0 0 35 216
<< xpolyres >>
rect 0 216 35 1950
<< end >>
