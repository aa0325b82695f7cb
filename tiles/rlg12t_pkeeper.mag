magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect -47 646 -18 730
rect 18 646 47 730
<< scpmoshvt >>
rect -18 646 18 730
<< poly >>
rect -18 620 18 646
rect -18 730 18 756
<< end >>
