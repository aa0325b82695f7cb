# Magic drawing helpers, in internal units

# Paint one rectangle
proc ::relatchgen::paint_rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# Refuse a leaf tile that is missing, cut off or drawn for another technology,
# because Magic only prints a warning and places an empty cell
proc ::relatchgen::check_tile {tile} {
    variable root
    variable checked_tiles
    if {[info exists checked_tiles($tile)]} {
        return
    }
    set path [file join $root tiles $tile.mag]
    if {[catch {open $path} channel]} {
        error "relatchgen: tile $tile cannot be read from tiles/$tile.mag"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "magic" || [lindex $lines 1] ne "tech $::template::technology"
            || [lindex $lines end] ne "<< end >>"} {
        error "relatchgen: tile $tile in tiles/$tile.mag is not a complete $::template::technology layout"
    }
    set checked_tiles($tile) 1
}

# Place a leaf tile with its origin at (x, y)
proc ::relatchgen::place_tile {tile x y} {
    check_tile $tile
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $tile child 0 0 parent ${x}i ${y}i
}

# Label a port on a rectangle of the given layer
proc ::relatchgen::port_label {name layer index class use x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

# Draw both rails on li1 and met1 with a contact on each site column
proc ::relatchgen::draw_rails {width} {
    variable li_half
    set height [units $::template::cell_height]
    set half_metal [expr {[units $::template::rail_width] / 2}]
    foreach y [list 0 $height] {
        paint_rect locali 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]
        paint_rect metal1 0 [expr {$y - $half_metal}] $width [expr {$y + $half_metal}]
        foreach x [site_columns $width] {
            place_tile rlg12t_railcontact $x $y
        }
    }
}

# Label VGND and VPWR on the full width of their met1 rails
proc ::relatchgen::label_rails {width ground_index power_index} {
    set height [units $::template::cell_height]
    set half_metal [expr {[units $::template::rail_width] / 2}]
    port_label VGND metal1 $ground_index inout ground 0 -$half_metal $width $half_metal
    port_label VPWR metal1 $power_index inout power \
        0 [expr {$height - $half_metal}] $width [expr {$height + $half_metal}]
}

# Draw the n-well above the boundary and the p-well below it
proc ::relatchgen::draw_wells {width} {
    set height [units $::template::cell_height]
    set boundary [units $::template::well_boundary]
    set overhang [units $::template::nwell_overhang]
    paint_rect nwell -$overhang $boundary [expr {$width + $overhang}] [expr {$height + $overhang}]
    paint_rect pwell 0 0 $width $boundary
}

# Place a site tile on every site; it carries the implant, threshold and
# areaid.sc hints, which Magic 8.3 drops on saving when the top cell sets them
proc ::relatchgen::place_sites {tile width} {
    set site [units $::template::site_width]
    for {set x 0} {$x < $width} {incr x $site} {
        place_tile $tile $x 0
    }
}

# Set the abutment box and LEF properties, then write .mag, GDS and LEF
proc ::relatchgen::finish_cell {name width class directory} {
    set height [units $::template::cell_height]
    property FIXED_BBOX "0i 0i ${width}i ${height}i"
    property LEFclass $class
    property LEFsite $::template::site_name
    property LEFsymmetry "X Y"
    foreach folder {mag gds lef} {
        file mkdir [file join $directory $folder]
    }

    # Write the top cell, never a tile that getcell left selected
    select top cell

    # Save from inside the folder, because a path given to save renames the cell
    set here [pwd]
    cd [file join $directory mag]
    save $name
    cd $here
    puts "relatchgen: wrote [file join $directory mag $name.mag]"
    gds write [file join $directory gds $name.gds]
    puts "relatchgen: wrote [file join $directory gds $name.gds]"
    lef write [file join $directory lef $name.lef]
    puts "relatchgen: wrote [file join $directory lef $name.lef]"
}

# Draw a planned cell: sites, rails, wells, fingers, contacts, diffusion fill,
# routes and their contact tiles
proc ::relatchgen::draw_plan {plan} {
    variable pad_centre
    set width [dict get $plan width]
    set placement [dict get $plan placement]
    draw_rails $width
    draw_wells $width
    place_sites rlg12t_site $width
    foreach finger [dict get $placement fingers] {
        if {![dict get $finger empty]} {
            place_tile [dict get $finger tile] [dict get $finger x] 0
        }
    }
    foreach contact [dict get $placement contacts] {
        place_tile [dict get $contact tile] [dict get $contact x] 0
    }
    foreach fill [dict get $placement fills] {
        lassign $fill side x1 x2 diffusion
        set layer [expr {$side eq "N" ? "ndiff" : "pdiff"}]
        paint_rect $layer {*}[fill_rect $side $x1 $x2 $diffusion]
    }

    # Paint the routes, and place a contact tile on each cut
    foreach shape [dict get $plan shapes] {
        lassign $shape layer - x1 y1 x2 y2 tile
        switch -- $layer {
            li1 {paint_rect locali $x1 $y1 $x2 $y2}
            met1 {paint_rect metal1 $x1 $y1 $x2 $y2}
            poly {paint_rect poly $x1 $y1 $x2 $y2}
            pcon {place_tile $tile [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2 - $pad_centre}]}
            mcon {place_tile $tile [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]}
        }
    }
}

# Draw and label a cell from its plan, keep the plan for the build's
# record, and return the cell's width
proc ::relatchgen::draw_planned {name plan ports what} {
    variable drawn_plan
    set drawn_plan $plan
    set sites [expr {[dict get $plan width] / [units $::template::site_width]}]
    puts "relatchgen: drawing $name, $what, in $sites sites"
    load $name -quiet
    draw_plan $plan
    label_plan $plan $ports
    return [dict get $plan width]
}

# Label the signal pins of a planned cell and its supplies, numbering the
# ports in the kit's order
proc ::relatchgen::label_plan {plan ports} {
    set width [dict get $plan width]
    foreach label [dict get $plan labels] {
        lassign $label name direction rect
        check_pin $name {*}$rect
        port_label $name locali [expr {[lsearch -exact $ports $name] + 1}] $direction signal {*}$rect
    }
    variable li_half
    set column [lindex [site_columns $width] 0]
    set left [expr {$column - $li_half}]
    set right [expr {$column + $li_half}]
    label_rails $width [expr {[lsearch -exact $ports VGND] + 1}] [expr {[lsearch -exact $ports VPWR] + 1}]
    port_label VNB pwell [expr {[lsearch -exact $ports VNB] + 1}] inout ground $left 100 $right 134
    port_label VPB nwell [expr {[lsearch -exact $ports VPB] + 1}] inout power $left 600 $right 634
}
