# Clock gate variants of the enable latch spread study

lappend auto_path [file normalize [file join [file dirname [info script]] .. .. magic]]
package require relatchgen

# Take the fingers of the named stages from the variant, the rest from the family
proc ::relatchgen::variant_fingers {stage drive} {
    variable variant
    if {![dict exists $variant $stage]} {
        return [family_fingers $stage $drive]
    }
    set count [dict get $variant $stage]
    if {[regexp {^([0-9]+)x$} $count - per_drive]} {
        return [expr {$per_drive * [check_drive $drive]}]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "relatchgen: the variant gives stage $stage '$count' fingers"
    }
    return $count
}

# Write each named cell's CDL with the variant's fingers into the folder
if {[catch {
    if {[llength $argv] < 3} {
        error "usage: tclsh variant.tcl FOLDER {STAGE FINGERS ...} CELL..."
    }
    lassign $argv folder ::relatchgen::variant
    if {[llength $::relatchgen::variant] % 2} {
        error "relatchgen: the variant '$::relatchgen::variant' is not a list of stages and fingers"
    }
    foreach stage [dict keys $::relatchgen::variant] {
        relatchgen::clkgate_fingers $stage 1
    }
    rename ::relatchgen::clkgate_fingers ::relatchgen::family_fingers
    rename ::relatchgen::variant_fingers ::relatchgen::clkgate_fingers
    set cells [relatchgen::read_catalogue]
    foreach name [lrange $argv 2 end] {
        set entry [relatchgen::catalogue_entry $cells $name]
        relatchgen::write_cdl $name [relatchgen::cdl_text $name $entry] $folder
    }
} message]} {
    puts stderr "relatchgen: FAILED: $message"
    exit 1
}
