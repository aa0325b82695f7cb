# Template numbers, device checks and finger plans

namespace eval ::relatchgen {
    variable root
    source [file join $root tech template.tcl]

    # Magic internal units (0.005 um, magscale 1 2) per um
    variable scale 200

    # Numbers the leaf tiles are drawn with, in internal units
    variable gate_pitch    88
    variable contact_half  25
    variable diff_space    54
    variable li_space      34
    variable poly_edge     21
    variable gate_half     15
    variable pad_poly_half 27
    variable li_half       17
    variable nmos_top      200
    variable pmos_bottom   470
    variable nstrip_bottom 66
    variable nstrip_top    204
    variable pstrip_bottom 466
    variable pstrip_top    734
    variable in_pad        {357 423}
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

# Plan an inverter of drive X: width, contact columns, gates and pin columns
proc ::relatchgen::inverter_plan {drive} {
    variable gate_pitch
    variable contact_half
    variable diff_space
    check_drive $drive
    set site [units $::template::site_width]

    # Round the finger row up to whole sites
    set row [expr {$gate_pitch * $drive}]
    set least_margin [expr {$contact_half + $diff_space / 2}]
    set sites [expr {($row + 2 * $least_margin + $site - 1) / $site}]

    # Put one drain on a site column for the Y pin, nearest the centre, and
    # widen the cell by a site when no input column is then left free
    foreach extra {0 1 2} {
        set width [expr {($sites + $extra) * $site}]
        set centre [expr {($width - $row) / 2}]
        set candidates {}
        foreach column [site_columns $width] {
            for {set k 0} {$k <= $drive} {incr k} {
                set margin [expr {$column - $gate_pitch * $k}]
                if {$margin >= $least_margin && $margin <= $width - $row - $least_margin} {
                    lappend candidates [list [expr {abs($margin - $centre)}] $margin [expr {$k % 2}]]
                }
            }
        }
        foreach candidate [lsort -integer -index 0 [lsort -integer -index 1 $candidates]] {
            lassign $candidate distance margin output_parity
            set plan [inverter_columns $drive $width $margin $output_parity]
            if {[llength [dict get $plan inputs]] > 0} {
                return [dict merge $plan [dict create sites [expr {$sites + $extra}]]]
            }
        }
    }
    error "relatchgen: no free input column for an inverter of drive $drive"
}

# Contact, gate, output and input columns of one inverter placement
proc ::relatchgen::inverter_columns {drive width margin output_parity} {
    variable gate_pitch
    variable li_half
    variable li_space
    set pin_half [pin_half]
    set columns [site_columns $width]

    set contacts {}
    set drains {}
    for {set k 0} {$k <= $drive} {incr k} {
        set x [expr {$margin + $gate_pitch * $k}]
        set role [expr {$k % 2 == $output_parity ? "drain" : "source"}]
        lappend contacts [list $x $role]
        if {$role eq "drain"} {
            lappend drains $x
        }
    }
    set outputs {}
    foreach x $drains {
        if {$x in $columns} {
            lappend outputs $x
        }
    }

    # Keep each input pin a li1 space from every drain strap
    set inputs {}
    foreach column $columns {
        set free 1
        foreach x $drains {
            set strap [expr {$x in $outputs ? $pin_half : $li_half}]
            if {abs($column - $x) < $pin_half + $strap + $li_space} {
                set free 0
            }
        }
        if {$free} {
            lappend inputs $column
        }
    }

    set gates {}
    for {set k 0} {$k < $drive} {incr k} {
        lappend gates [expr {$margin + $gate_pitch * $k + $gate_pitch / 2}]
    }
    return [dict create drive $drive width $width contacts $contacts \
        gates $gates inputs $inputs outputs $outputs drains $drains]
}
