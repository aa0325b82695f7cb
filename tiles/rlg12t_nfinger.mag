magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -44 70 -15 200
rect 15 70 44 200
<< scnmos >>
rect -15 70 15 200
<< poly >>
rect -15 44 15 70
rect -15 200 15 226
<< end >>
