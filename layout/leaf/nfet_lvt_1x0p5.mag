magic
tech sky130A
magscale 1 2
timestamp 1797904820
<< checkpaint >>
rect -1197 1486 1409 1548
rect -1204 1464 1416 1486
rect -1249 1460 1461 1464
rect -1260 -1260 1472 1460
rect -1249 -1264 1461 -1260
rect -1204 -1286 1416 -1264
<< nmoslvt >>
rect 56 0 156 200
<< ndiff >>
rect 0 188 56 200
rect 0 12 11 188
rect 45 12 56 188
rect 0 0 56 12
rect 156 188 212 200
rect 156 12 167 188
rect 201 12 212 188
rect 156 0 212 12
<< ndiffc >>
rect 11 12 45 188
rect 167 12 201 188
<< poly >>
rect 63 272 149 288
rect 63 238 89 272
rect 123 238 149 272
rect 63 226 149 238
rect 56 200 156 226
rect 56 -26 156 0
<< polycont >>
rect 89 238 123 272
<< locali >>
rect 63 238 89 272
rect 123 238 149 272
rect 11 188 45 204
rect 11 -4 45 12
rect 167 188 201 204
rect 167 -4 201 12
<< viali >>
rect 11 21 45 55
rect 167 145 201 179
<< metal1 >>
rect 161 179 207 200
rect 161 145 167 179
rect 201 145 207 179
rect 161 124 207 145
rect 5 55 51 76
rect 5 21 11 55
rect 45 21 51 55
rect 5 0 51 21
<< end >>
