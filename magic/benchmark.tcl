# Placer benchmark: sites, column floor, trials and time to plan of each drawn cell

lappend auto_path [file dirname [file normalize [info script]]]
package require relatchgen

# Plan every drawn cell but the tap in this one process, and print a row each
if {[catch {
    set site [relatchgen::units $::template::site_width]
    puts "| cell | sites | column floor (sites) | trials | time to plan (s) |"
    puts "|---|---|---|---|---|"
    dict for {name entry} [relatchgen::read_catalogue] {
        set family [dict get $entry family]
        if {![dict get $entry built] || $family eq "tap"} {
            continue
        }
        puts stderr "relatchgen: planning $name"
        set start [clock milliseconds]
        set plan [relatchgen::${family}_plan [dict get $entry drive]]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set ports [lmap port [concat [dict get $entry inputs] [dict get $entry outputs]] {
            list $port [expr {$port in [dict get $entry outputs] ? "output" : "input"}]
        }]
        set floor [relatchgen::column_floor [dict get $plan rows] $ports]
        puts [format "| %s | %d | %d | %d | %.1f |" $name [expr {[dict get $plan width] / $site}] \
            [expr {$floor / $site}] [dict get $plan trials] $seconds]
    }
} message]} {
    puts stderr "relatchgen: FAILED: $message"
    exit 1
}
