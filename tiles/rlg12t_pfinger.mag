magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect -44 470 -15 730
rect 15 470 44 730
<< scpmoshvt >>
rect -15 470 15 730
<< poly >>
rect -15 444 15 470
rect -15 730 15 756
<< end >>
