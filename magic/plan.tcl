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
    variable out_band      {289 323}
    variable in_pad        {357 423}
    variable in_label      {357 391}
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

# Plan an inverter of drive X: width, contact columns, gates and pin columns
proc ::relatchgen::inverter_plan {drive} {
    variable gate_pitch
    variable contact_half
    variable diff_space
    variable li_half
    variable li_space
    check_drive $drive
    set site [units $::template::site_width]

    # Round the finger row up to whole sites and centre it
    set span [expr {$gate_pitch * $drive + 2 * ($contact_half + $diff_space / 2)}]
    set sites [expr {($span + $site - 1) / $site}]
    set width [expr {$sites * $site}]
    set margin [expr {($width - $gate_pitch * $drive) / 2}]

    # Put the output on even columns unless no input column is then left free
    foreach output_parity {0 1} {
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
        set inputs {}
        foreach column [site_columns $width] {
            set free 1
            foreach x $drains {
                if {abs($column - $x) < 2 * $li_half + $li_space} {
                    set free 0
                }
            }
            if {$free} {
                lappend inputs $column
            }
        }
        if {[llength $inputs] > 0} {
            break
        }
    }
    if {[llength $inputs] == 0} {
        error "relatchgen: no free input column for an inverter of drive $drive"
    }

    set gates {}
    for {set k 0} {$k < $drive} {incr k} {
        lappend gates [expr {$margin + $gate_pitch * $k + $gate_pitch / 2}]
    }
    return [dict create drive $drive sites $sites width $width contacts $contacts \
        gates $gates inputs $inputs outputs [site_columns $width]]
}
