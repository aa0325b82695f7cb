# Write the CDL of catalogue cells that are not drawn yet

lappend auto_path [file dirname [file normalize [info script]]]
package require relatchgen

# Write each named cell's CDL into the folder given first
if {[catch {
    if {[llength $argv] < 2} {
        error "usage: tclsh magic/schematic.tcl FOLDER CELL..."
    }
    set cells [relatchgen::read_catalogue]
    foreach name [lrange $argv 1 end] {
        set entry [relatchgen::catalogue_entry $cells $name]
        relatchgen::write_cdl $name [relatchgen::cdl_text $name $entry] [lindex $argv 0]
    }
} message]} {
    puts stderr "relatchgen: FAILED: $message"
    exit 1
}
