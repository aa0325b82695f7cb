magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect -25 646 25 671
rect -25 671 -17 705
rect 17 671 25 705
rect -25 705 25 730
<< pdiffc >>
rect -17 671 17 705
<< locali >>
rect -17 655 17 671
rect -17 705 17 721
<< end >>
