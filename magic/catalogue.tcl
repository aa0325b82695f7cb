# Cell catalogue reader

package require yaml

namespace eval ::relatchgen {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable families {inverter tap latch clkgate buffer tie fill}
}

# Read cells.yaml and refuse an entry that is incomplete or garbled
proc ::relatchgen::read_catalogue {{path ""}} {
    variable root
    variable families
    if {$path eq ""} {
        set path [file join $root cells.yaml]
    }
    if {![file readable $path]} {
        error "relatchgen: catalogue $path cannot be read"
    }
    if {[catch {yaml::yaml2dict -file $path} data]} {
        error "relatchgen: catalogue $path is not valid YAML: $data"
    }
    if {[catch {dict get $data cells} cells] || [llength $cells] == 0} {
        error "relatchgen: catalogue $path has no cells"
    }
    dict for {name entry} $cells {
        if {[catch {dict size $entry}]} {
            error "relatchgen: catalogue entry $name is not a mapping"
        }
        foreach key {family drive inputs outputs function batch built} {
            if {![dict exists $entry $key]} {
                error "relatchgen: catalogue entry $name has no $key"
            }
        }
        if {[dict get $entry family] ni $families} {
            error "relatchgen: catalogue entry $name has unknown family [dict get $entry family]"
        }
        check_drive [dict get $entry drive] $name
        if {![string is integer -strict [dict get $entry batch]] || [dict get $entry batch] < 1} {
            error "relatchgen: catalogue entry $name has batch [dict get $entry batch], not a whole number of at least 1"
        }
        if {![string is boolean -strict [dict get $entry built]]} {
            error "relatchgen: catalogue entry $name has built [dict get $entry built], not true or false"
        }
        if {[catch {dict size [dict get $entry function]}]} {
            error "relatchgen: catalogue entry $name has a function that is not a mapping of output to expression"
        }
        foreach pin [dict get $entry outputs] {
            if {![dict exists [dict get $entry function] $pin]} {
                error "relatchgen: catalogue entry $name has no function for output $pin"
            }
        }
        foreach pin [concat [dict get $entry inputs] [dict get $entry outputs]] {
            if {![regexp {^[A-Z][A-Z0-9_]*$} $pin]} {
                error "relatchgen: catalogue entry $name has a garbled pin name '$pin'"
            }
        }
    }
    return $cells
}

# Return one catalogue entry, refusing a cell that is not in it
proc ::relatchgen::catalogue_entry {cells name} {
    if {![dict exists $cells $name]} {
        error "relatchgen: unknown cell $name"
    }
    return [dict get $cells $name]
}

# Refuse a drive that is not a whole number of at least 1
proc ::relatchgen::check_drive {drive {cell ""}} {
    set where [expr {$cell eq "" ? "" : " of $cell"}]
    if {![string is integer -strict $drive] || $drive < 1} {
        error "relatchgen: drive '$drive'$where is not a whole number of at least 1"
    }
    return $drive
}
