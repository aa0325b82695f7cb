# Listed misses of the generator

lappend auto_path [file join [file dirname [file normalize [info script]]] .. magic]
package require relatchgen
set cases [file join [file dirname [file normalize [info script]]] cases]

# Each miss: name, why it still fails, the message it fails with today, and
# a body that returns 1 once it passes
set misses {
    latch-rows
    {the router closes nets one at a time on one trunk or a tree of trunks, and in its maze round on grid paths with one net taken up, and finds no room for every net around the cut gate columns of the transmission gate and the feedback stack}
    {relatchgen: net * cannot be routed}
    {
        source [file join $::cases latch_rows.tcl]
        set ::relatchgen::spread_count 2
        relatchgen::plan_cell $latch_rows $latch_ports
        return 1
    }
}

# Run each miss and print it. Fail once a miss passes, so that it leaves the
# list, or when it fails for another reason than the one listed.
set status 0
foreach {name reason expected body} $misses {
    puts "relatchgen misses: running $name"
    if {![catch {apply [list {} $body]} message] && $message eq "1"} {
        puts "relatchgen misses: $name now passes; take it off the list in tests/misses.tcl"
        set status 1
    } elseif {![string match $expected $message]} {
        puts "relatchgen misses: $name fails with '$message', not the listed '$expected'"
        set status 1
    } else {
        puts "relatchgen misses: $name still fails ($message): $reason"
    }
}
exit $status
