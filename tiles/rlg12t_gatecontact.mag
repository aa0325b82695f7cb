magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect -27 357 27 373
rect -27 373 -17 407
rect 17 373 27 407
rect -27 407 27 423
<< polycont >>
rect -17 373 17 407
<< locali >>
rect -17 357 17 373
rect -17 407 17 423
<< end >>
