# Print the catalogue cells that are drawn, one a line

lappend auto_path [file dirname [file normalize [info script]]]
package require relatchgen

if {[catch {
    dict for {name entry} [relatchgen::read_catalogue] {
        if {[dict get $entry built]} {
            puts $name
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
