# Template numbers, device checks and finger plans

namespace eval ::relatchgen {
    variable root
    source [file join $root tech template.tcl]

    # Magic internal units (0.005 um, magscale 1 2) per um
    variable scale 200

    # Numbers the leaf tiles are drawn with, in internal units: diffusion
    # contact half width, half licon and li1 line, and the ends of the N and P
    # contact li1
    variable contact_half  25
    variable li_half       17
    variable nstrip_top    204
    variable pstrip_bottom 466

    # Spacing rules used in planning, in internal units
    variable diff_space    [expr {round(0.27 * $scale)}]
    variable li_space      [expr {round(0.17 * $scale)}]
}

# Convert um to internal units, refusing a value off the 5 nm grid
proc ::relatchgen::units {um} {
    variable scale
    set value [expr {$um * $scale}]
    set whole [expr {round($value)}]
    if {abs($value - $whole) > 1e-6} {
        error "relatchgen: $um um is off the 0.005 um grid"
    }
    return $whole
}

# Refuse a device narrower than the template allows, or of an unknown length
proc ::relatchgen::check_device {name width length} {
    if {![string is double -strict $width] || ![string is double -strict $length]} {
        error "relatchgen: device $name has a garbled size w=$width l=$length"
    }
    set min [units $::template::min_width]
    if {[units $width] < $min} {
        error "relatchgen: device $name is $width um wide, narrower than $::template::min_width um"
    }
    set lengths [list [units $::template::length] [units $::template::keeper_length]]
    if {[units $length] ni $lengths} {
        error "relatchgen: device $name has length $length um, not $::template::length or $::template::keeper_length"
    }
}

# Site columns of a cell, as x in internal units
proc ::relatchgen::site_columns {width} {
    set site [units $::template::site_width]
    set offset [units $::template::column_offset]
    set columns {}
    for {set x $offset} {$x < $width} {incr x $site} {
        lappend columns $x
    }
    return $columns
}

# Half the li1 width of a signal pin, in internal units
proc ::relatchgen::pin_half {} {
    return [expr {[units $::template::pin_width] / 2}]
}

# Output band and input pin heights between the N and P contact li1
proc ::relatchgen::signal_bands {} {
    variable nstrip_top
    variable pstrip_bottom
    variable li_half
    variable li_space
    set band_bottom [expr {$nstrip_top + $li_space}]
    set band_top [expr {$band_bottom + 2 * $li_half}]
    set pin_bottom [expr {$band_top + $li_space}]
    set pin_top [expr {$pstrip_bottom - $li_space}]
    return [dict create band [list $band_bottom $band_top] pin [list $pin_bottom $pin_top]]
}

# Refuse a signal pin that covers no track crossing with li1 to spare
# around the via, in either row orientation
proc ::relatchgen::check_pin {name x1 y1 x2 y2} {
    set height [units $::template::cell_height]
    set pitch [units $::template::track_pitch]
    set offset [units $::template::track_offset]
    variable li_half
    set spare $::template::pin_spare
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is integer -strict $value]} {
            error "relatchgen: pin $name has a garbled rectangle {$x1 $y1 $x2 $y2}"
        }
    }

    # Grow the via's li1, as wide as a li1 line, by the spare on every side
    set reach [expr {$li_half + [units $spare]}]
    set column_found 0
    foreach column [site_columns [expr {$x2 + $reach}]] {
        if {$column - $reach >= $x1 && $column + $reach <= $x2} {
            set column_found 1
        }
    }
    if {!$column_found} {
        error "relatchgen: pin $name covers no site column with $spare um to spare"
    }
    foreach {orientation bottom top} [list N $y1 $y2 FS [expr {$height - $y2}] [expr {$height - $y1}]] {
        set found 0
        for {set y $offset} {$y < $height} {incr y $pitch} {
            if {$y - $reach >= $bottom && $y + $reach <= $top} {
                set found 1
            }
        }
        if {!$found} {
            error "relatchgen: pin $name covers no track crossing with $spare um to spare in orientation $orientation"
        }
    }
}
