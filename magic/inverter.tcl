# Inverter family: Y = !A from X unit fingers

proc ::relatchgen::inverter {name drive} {
    variable li_half
    variable gate_half
    variable pad_poly_half
    variable poly_edge
    variable nmos_top
    variable pmos_bottom
    variable nstrip_bottom
    variable nstrip_top
    variable pstrip_bottom
    variable pstrip_top
    variable in_pad
    set plan [inverter_plan $drive]
    set pin_half [pin_half]
    lassign [dict get [signal_bands] band] band_bottom band_top
    lassign [dict get [signal_bands] pin] pin_bottom pin_top
    set width [dict get $plan width]
    set height [units $::template::cell_height]
    puts "relatchgen: drawing $name, $drive fingers in [dict get $plan sites] sites"

    # Check the unit fingers before drawing them
    check_device MN0 $::template::unit_nmos $::template::length
    check_device MP0 $::template::unit_pmos $::template::length

    load $name -quiet
    draw_rails $width
    draw_wells $width
    place_sites rlg12t_site $width

    # Place one NMOS and one PMOS finger per gate, joined by the gate poly
    foreach x [dict get $plan gates] {
        place_tile rlg12t_nfinger $x 0
        place_tile rlg12t_pfinger $x 0
        paint_rect poly [expr {$x - $gate_half}] $nmos_top [expr {$x + $gate_half}] $pmos_bottom
    }

    # Place contact columns; sources run to the rails, drains join across
    foreach contact [dict get $plan contacts] {
        lassign $contact x role
        place_tile rlg12t_ncontact $x 0
        place_tile rlg12t_pcontact $x 0
        set left [expr {$x - $li_half}]
        set right [expr {$x + $li_half}]
        if {$role eq "source"} {
            paint_rect locali $left 0 $right $nstrip_bottom
            paint_rect locali $left $pstrip_top $right $height
        } else {
            paint_rect locali $left $nstrip_top $right $pstrip_bottom
        }
    }

    # Join the drains with the output band, and widen the drains on site
    # columns into Y pins
    set drains [dict get $plan drains]
    paint_rect locali [expr {[lindex $drains 0] - $li_half}] $band_bottom \
        [expr {[lindex $drains end] + $li_half}] $band_top
    foreach column [dict get $plan outputs] {
        paint_rect locali [expr {$column - $pin_half}] $nstrip_top \
            [expr {$column + $pin_half}] $pstrip_bottom
    }

    # Place the input contacts, kept a poly space from the cell edges
    lassign $in_pad pad_bottom pad_top
    set strap_left [expr {[lindex [dict get $plan gates] 0] - $gate_half}]
    set strap_right [expr {[lindex [dict get $plan gates] end] + $gate_half}]
    foreach column [dict get $plan inputs] {
        set x [expr {max($column, $poly_edge + $pad_poly_half)}]
        set x [expr {min($x, $width - $poly_edge - $pad_poly_half)}]
        place_tile rlg12t_gatecontact $x 0
        paint_rect locali [expr {min($x, $column) - $li_half}] $pad_bottom \
            [expr {max($x, $column) + $li_half}] $pad_top
        paint_rect locali [expr {$column - $pin_half}] $pin_bottom \
            [expr {$column + $pin_half}] $pin_top
        set strap_left [expr {min($strap_left, $x - $pad_poly_half)}]
        set strap_right [expr {max($strap_right, $x + $pad_poly_half)}]
    }
    paint_rect poly $strap_left $pad_bottom $strap_right $pad_top

    # Label the ports in the kit's order, each on a pin that passes the track check
    foreach column [dict get $plan inputs] {
        set pin [list [expr {$column - $pin_half}] $pin_bottom [expr {$column + $pin_half}] $pin_top]
        check_pin A {*}$pin
        port_label A locali 1 input signal {*}$pin
    }
    foreach column [dict get $plan outputs] {
        set pin [list [expr {$column - $pin_half}] $nstrip_top [expr {$column + $pin_half}] $pstrip_bottom]
        check_pin Y {*}$pin
        port_label Y locali 6 output signal {*}$pin
    }
    label_supplies $width
    return $width
}

# Label VPWR, VGND, VPB and VNB of a logic cell
proc ::relatchgen::label_supplies {width} {
    variable li_half
    set column [lindex [site_columns $width] 0]
    set left [expr {$column - $li_half}]
    set right [expr {$column + $li_half}]
    label_rails $width 2 5
    port_label VNB pwell 3 inout ground $left 100 $right 134
    port_label VPB nwell 4 inout power $left 600 $right 634
}
