# Well taps and endcaps

set tap_cell ${::template::prefix}tap_1

# Place a tap every 14 um along the rows, as sky130hd does
set tap_distance 14

# End every row with a tap too, because the logic cells hold no well ties
tapcell -tapcell_master $tap_cell -endcap_master $tap_cell -distance $tap_distance
