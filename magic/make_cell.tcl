# Magic batch entry: build the cell named by RELATCHGEN_CELL

lappend auto_path [file dirname [file normalize [info script]]]
package require relatchgen

# Stop Magic with a message and a failing exit code on any error
if {[catch {
    if {[tech name] ne $::template::technology} {
        error "Magic loaded the technology '[tech name]', not $::template::technology; check PDK_ROOT and the rcfile"
    }
    set cell $env(RELATCHGEN_CELL)
    set out [file normalize $env(RELATCHGEN_OUT)]
    addpath [file join $::relatchgen::root tiles]
    if {[info exists env(RELATCHGEN_STRUCTURES)]} {
        relatchgen::build_structure $cell [file normalize $env(RELATCHGEN_STRUCTURES)] $out
    } else {
        relatchgen::build $cell $out
    }
} message]} {
    puts stderr "relatchgen: FAILED: $message"
    exit 1
}
quit -noprompt
