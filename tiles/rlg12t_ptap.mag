magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -17 40 17 64
rect -17 98 17 132
rect -17 166 17 190
<< psubdiffcont >>
rect -17 64 17 98
rect -17 132 17 166
<< locali >>
rect -17 -17 17 64
rect -17 98 17 132
rect -17 166 17 182
<< end >>
