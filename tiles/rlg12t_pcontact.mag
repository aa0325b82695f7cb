magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect -25 470 25 482
rect -25 482 -17 718
rect 17 482 25 718
rect -17 516 17 583
rect -17 617 17 684
rect -25 718 25 730
<< pdiffc >>
rect -17 482 17 516
rect -17 583 17 617
rect -17 684 17 718
<< locali >>
rect -17 466 17 482
rect -17 516 17 583
rect -17 617 17 684
rect -17 718 17 734
<< end >>
