# Gated-register timing

set run    build/block
set odb    $run/6_final.odb
set sdc    block/gated_register.sdc
set report $run/timing.rpt
set corners {
    tt build/lib/rlg12t__tt_025C_1v80.lib
    ss build/lib/rlg12t__ss_100C_1v60.lib
    ff build/lib/rlg12t__ff_n40C_1v95.lib
}

set step sta
source block/flow.tcl

foreach path [list $odb $sdc {*}[dict values $corners]] {
    if {![file isfile $path]} {
        stop "$path is missing"
    }
}

# Read the routed block and one Liberty file per corner
read_db $odb
define_corners {*}[dict keys $corners]
dict for {corner liberty} $corners {
    read_liberty -corner $corner $liberty
}
read_sdc $sdc

# Refuse a signal net that has no global route to estimate from
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
    if {![$net isSpecial] && [llength [$net getGuides]] == 0} {
        lappend unrouted [$net getName]
    }
}
if {$unrouted ne ""} {
    stop "[llength $unrouted] nets have no global route: [lrange $unrouted 0 9]"
}

# Estimate the wires from the global routes saved in the database, with the
# layer resistance and capacitance of the technology LEF. The same nominal
# RC serves all three corners, because the kit gives no corner RC here.
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
estimate_parasitics -global_routing

# Report the worst setup and hold slack of each corner
set handle [open $report w]
puts $handle [format "%-8s %10s %10s" corner setup_ns hold_ns]
foreach corner [dict keys $corners] {
    set setup [worst_slack -max -corner $corner]
    set hold  [worst_slack -min -corner $corner]
    foreach slack [list $setup $hold] {
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            close $handle
            file delete $report
            stop "corner $corner has no constrained path (worst slack $slack)"
        }
    }
    puts $handle [format "%-8s %10.3f %10.3f" $corner $setup $hold]
}
close $handle
puts "sta: wrote $report"
