magic
tech sky130A
magscale 1 2
timestamp 0
<< nsubdiff >>
rect -17 626 17 650
rect -17 684 17 718
rect -17 752 17 776
<< nsubdiffcont >>
rect -17 650 17 684
rect -17 718 17 752
<< locali >>
rect -17 634 17 650
rect -17 684 17 718
rect -17 752 17 833
<< end >>
