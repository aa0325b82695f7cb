# Tap family: VPWR to the n-well and VGND to the substrate, one site

proc ::relatchgen::tap {name} {
    set width [expr {[units $::template::site_width] * $::template::tap_sites}]
    set column [lindex [site_columns $width] 0]
    puts "relatchgen: drawing $name, one site"

    load $name -quiet
    draw_rails $width

    draw_wells $width
    place_sites rlg12t_tapsite $width
    place_tile rlg12t_ptap $column 0
    place_tile rlg12t_ntap $column 0

    label_rails $width 1 2
    return $width
}
