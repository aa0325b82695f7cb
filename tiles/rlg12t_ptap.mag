magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -17 64 17 88
rect -17 122 17 156
rect -17 190 17 214
<< psubdiffcont >>
rect -17 88 17 122
rect -17 156 17 190
<< locali >>
rect -17 -17 17 88
rect -17 122 17 156
rect -17 190 17 206
<< end >>
