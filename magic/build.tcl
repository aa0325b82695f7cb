# Build one cell: layout, GDS, LEF and CDL

# Draw a catalogue cell with its family procedure and write every view
proc ::relatchgen::build {name directory} {
    set cells [read_catalogue]
    set entry [catalogue_entry $cells $name]
    if {![dict get $entry built]} {
        error "relatchgen: $name is in the catalogue but its family is not drawn yet"
    }
    set drive [check_drive [dict get $entry drive] $name]
    switch -- [dict get $entry family] {
        inverter {
            set width [inverter $name $drive]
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
    write_cdl $name $entry [file join $directory cdl]
}
