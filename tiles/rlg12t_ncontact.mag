magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -25 70 25 82
rect -25 82 -17 188
rect 17 82 25 188
rect -17 116 17 154
rect -25 188 25 200
<< ndiffc >>
rect -17 82 17 116
rect -17 154 17 188
<< locali >>
rect -17 66 17 82
rect -17 116 17 154
rect -17 188 17 204
<< end >>
