# Print the drawn cells or the test structures, one a line

lappend auto_path [file dirname [file normalize [info script]]]
package require relatchgen

# List the test structures instead when a structures file is given
if {[catch {
    if {[llength $argv] > 0} {
        foreach name [dict keys [relatchgen::read_structures [lindex $argv 0]]] {
            puts $name
        }
    } else {
        dict for {name entry} [relatchgen::read_catalogue] {
            if {[dict get $entry built]} {
                puts $name
            }
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
