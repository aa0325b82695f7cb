magic
tech sky130A
magscale 1 2
timestamp 0
<< nsubdiff >>
rect -17 602 17 626
rect -17 660 17 694
rect -17 728 17 752
<< nsubdiffcont >>
rect -17 626 17 660
rect -17 694 17 728
<< locali >>
rect -17 610 17 626
rect -17 660 17 694
rect -17 728 17 833
<< end >>
