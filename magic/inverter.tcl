# Inverter family: Y = !A from X unit fingers

# Rows of an inverter of drive X: sources and drains alternate, so that
# neighbouring fingers share every contact column; the first column is a
# source, or a drain when drain_first is set
proc ::relatchgen::inverter_rows {drive {drain_first 0}} {
    check_drive $drive
    set rows {}
    foreach side {N P} {
        set width [expr {$side eq "N" ? $::template::unit_nmos : $::template::unit_pmos}]
        set supply [expr {$side eq "N" ? "VGND" : "VPWR"}]
        set nets [expr {$drain_first ? [list Y $supply] : [list $supply Y]}]
        set row [list [list diff [lindex $nets 0]]]
        for {set k 0} {$k < $drive} {incr k} {
            lappend row [list gate M$side$k A $width $::template::length]
            lappend row [list diff [lindex $nets [expr {($k + 1) % 2}]]]
        }
        dict set rows $side $row
    }
    return $rows
}

# Plan an inverter of drive X in the fewer sites of the two column orders
proc ::relatchgen::inverter_plan {drive} {
    set best ""
    foreach drain_first {0 1} {
        set plan [plan_cell [inverter_rows $drive $drain_first] {{A input} {Y output}}]
        if {$best eq "" || [dict get $plan width] < [dict get $best width]} {
            set best $plan
        }
    }
    return $best
}

# Draw an inverter of drive X on the placer
proc ::relatchgen::inverter {name drive} {
    set plan [inverter_plan $drive]
    set sites [expr {[dict get $plan width] / [units $::template::site_width]}]
    puts "relatchgen: drawing $name, $drive fingers in $sites sites"
    load $name -quiet
    draw_plan $plan
    label_plan $plan {A VGND VNB VPB VPWR Y}
    return [dict get $plan width]
}
