magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -47 70 -18 154
rect 18 70 47 154
<< scnmos >>
rect -18 70 18 154
<< poly >>
rect -18 44 18 70
rect -18 154 18 180
<< end >>
