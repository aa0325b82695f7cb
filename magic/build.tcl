# Build one cell: layout, GDS, LEF and CDL

# Draw a catalogue cell with its family procedure and write every view
proc ::relatchgen::build {name directory} {
    set cells [read_catalogue]
    set entry [catalogue_entry $cells $name]
    if {![dict get $entry built]} {
        error "relatchgen: $name is in the catalogue but its family is not drawn yet"
    }
    set drive [check_drive [dict get $entry drive] $name]
    variable drawn_plan {}
    switch -- [dict get $entry family] {
        inverter {
            set width [inverter $name $drive]
            set class CORE
        }
        latch {
            set width [latch $name $drive]
            set class CORE
        }
        clkgate {
            set width [clkgate $name $drive]
            set class CORE
        }
        tap {
            set width [tap $name]
            set class "CORE WELLTAP"
        }
        default {
            error "relatchgen: no family procedure for [dict get $entry family] yet"
        }
    }
    finish_cell $name $width $class $directory
    write_cdl $name [cdl_text $name $entry] [file join $directory cdl]

    # Record the solved spreads of a family that replays them
    if {[llength $drawn_plan] > 0} {
        puts "relatchgen: $name planned with a trial count of [dict get $drawn_plan trials]"
        write_record $name $drawn_plan $directory
    }
}

# Read the placer's test structures from a Tcl file of structure commands
proc ::relatchgen::read_structures {path} {
    variable structures [dict create]
    if {![file readable $path]} {
        error "relatchgen: structures file $path cannot be read"
    }
    source $path
    if {[dict size $structures] == 0} {
        error "relatchgen: structures file $path holds no structure"
    }
    return $structures
}

# Record one test structure: its ports, rows for the placer and devices for
# the CDL writer, which are written apart so that LVS compares the two
proc ::relatchgen::structure {name ports rows devices} {
    variable structures
    dict set structures $name [dict create ports $ports rows $rows devices $devices]
}

# Draw a test structure on the placer and write its views
proc ::relatchgen::build_structure {name path directory} {
    set structures [read_structures $path]
    if {![dict exists $structures $name]} {
        error "relatchgen: no structure $name in $path"
    }
    set structure [dict get $structures $name]
    set signals {}
    foreach port [dict get $structure ports] {
        lappend signals [lindex $port 0]
    }
    set ports [lsort [concat $signals {VGND VNB VPB VPWR}]]
    set devices [structure_devices $name [dict get $structure devices]]
    set plan [plan_cell [dict get $structure rows] [dict get $structure ports]]
    puts "relatchgen: drawing structure $name in [expr {[dict get $plan width] / [units $::template::site_width]}] sites"
    load $name -quiet
    draw_plan $plan
    label_plan $plan $ports
    finish_cell $name [dict get $plan width] CORE $directory
    write_cdl $name [cdl_format $name [file tail $path] $ports $devices] [file join $directory cdl]
}
