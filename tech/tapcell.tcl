# Well taps and endcaps

set tap_cell ${::template::prefix}tap_1

# Stagger the taps with the sky130hd distance. Taps lie about twice this apart in a
# row and shifted by it in the next row, so no cell is farther than it from a tap.
set tap_distance 14

# End every row with a tap too, because the logic cells hold no well ties
tapcell -tapcell_master $tap_cell -endcap_master $tap_cell -distance $tap_distance
