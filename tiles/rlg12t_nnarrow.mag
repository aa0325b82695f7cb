magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -25 70 25 95
rect -25 95 -17 129
rect 17 95 25 129
rect -25 129 25 154
<< ndiffc >>
rect -17 95 17 129
<< locali >>
rect -17 79 17 95
rect -17 129 17 145
<< end >>
