magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect -17 -17 17 17
<< metal1 >>
rect -23 -29 23 -17
rect -23 -17 -17 17
rect 17 -17 23 17
rect -23 17 23 29
<< end >>
