magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect -44 646 -15 730
rect 15 646 44 730
<< scpmoshvt >>
rect -15 646 15 730
<< poly >>
rect -15 620 15 646
rect -15 730 15 756
<< end >>
