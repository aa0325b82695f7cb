magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -44 70 -15 154
rect 15 70 44 154
<< scnmos >>
rect -15 70 15 154
<< poly >>
rect -15 44 15 70
rect -15 154 15 180
<< end >>
