magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect -17 -17 17 17
<< end >>
