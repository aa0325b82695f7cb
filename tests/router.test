# Router tests

set structures [relatchgen::read_structures [file join $cases structures.tcl]]

# Plan one test structure
proc structure_plan {name} {
    relatchgen::plan_cell [dict get $::structures $name rows] [dict get $::structures $name ports]
}

# Spacing at and just past the li1 and met1 limits
test router-li1-space "li1 of another net 0.17 um away is clear and 0.165 um away clashes" -body {
    set store [relatchgen::store_add [dict create] {{li1 A 0 0 34 100}}]
    list [relatchgen::clash $store {li1 B 68 0 102 100}] [llength [relatchgen::clash $store {li1 B 67 0 101 100}]]
} -result {{} 6}

test router-met1-space "met1 of another net 0.14 um away is clear and 0.135 um away clashes" -body {
    set store [relatchgen::store_add [dict create] {{met1 A 0 0 28 100}}]
    list [relatchgen::clash $store {met1 B 0 128 28 200}] [llength [relatchgen::clash $store {met1 B 0 127 28 200}]]
} -result {{} 6}

test router-touch "touching shapes clash across nets and join within one" -body {
    set store [relatchgen::store_add [dict create] {{li1 A 0 0 34 100}}]
    list [llength [relatchgen::clash $store {li1 B 34 0 68 100}]] [relatchgen::clash $store {li1 A 34 0 68 100}]
} -result {6 {}}

test router-corner "a corner nearer than the spacing in both directions clashes" -body {
    set store [relatchgen::store_add [dict create] {{li1 A 0 0 34 34}}]
    list [llength [relatchgen::clash $store {li1 B 50 50 84 84}]] [relatchgen::clash $store {li1 B 68 50 102 84}]
} -result {6 {}}

# Notches within a net
test router-bridge "a gap under the spacing within a net is filled, a wider one is not" -body {
    set store [dict create]
    list [relatchgen::bridges $store A {{met1 A 0 0 58 46} {met1 A 9 54 100 82}}] \
        [relatchgen::bridges $store A {{met1 A 0 0 58 46} {met1 A 9 74 100 102}}]
} -result {{{met1 A 9 46 58 54}} {}}

test router-bridge-other "a gap to another net is never filled" -body {
    relatchgen::bridges [relatchgen::store_add [dict create] {{met1 B 9 54 100 82}}] A {{met1 A 0 0 58 46}}
} -result {}

# Crossing nets on met1, input tracks free
test router-tgate "the transmission gate's opposite phase closes on met1 and the input pins stay clear" -body {
    set plan [structure_plan ts_tgate]
    list [expr {"met1" in [net_layers $plan CN]}] [crowded_inputs $plan]
} -result {1 {}}

test router-clkinv "the clocked inverter's opposite phase closes on met1 and the input pins stay clear" -body {
    set plan [structure_plan ts_clkinv]
    list [expr {"met1" in [net_layers $plan CN]}] [crowded_inputs $plan]
} -result {1 {}}

test router-steps "the width-change structure routes with its input pins clear" -body {
    crowded_inputs [structure_plan ts_steps]
} -result {}

# Refusals
test router-no-room "a cell that needs spreading is refused, naming the net, when no spread is allowed" -setup {
    set saved $::relatchgen::spread_count
    set ::relatchgen::spread_count 0
} -body {
    structure_plan ts_clkinv
} -cleanup {
    set ::relatchgen::spread_count $saved
} -returnCodes error -result {relatchgen: net C cannot be routed}

test router-structures-missing "a missing structures file is refused" -body {
    relatchgen::read_structures [file join $cases nokit_structures.tcl]
} -returnCodes error -match glob -result {relatchgen: structures file * cannot be read}

test router-structure-device "a structure device of an unknown kind is refused" -body {
    relatchgen::structure_devices ts_bad {{MN0 Y A VGND q 0.65 0.15}}
} -returnCodes error -result {relatchgen: structure ts_bad device MN0 is of kind q, not n or p}

test router-structure-narrow "a structure device under 0.42 um is refused by the CDL writer" -body {
    relatchgen::structure_devices ts_bad {{MN0 Y A VGND n 0.41 0.18}}
} -returnCodes error -match glob -result {relatchgen: device MN0 is 0.41 um wide*}

# Cuts of one net
test router-cut-own "two cuts of one net nearer than 0.19 um clash, one cut on itself does not" -body {
    set store [relatchgen::store_add [dict create] {{mcon A 0 0 34 34}}]
    list [llength [relatchgen::clash $store {mcon A 0 34 34 68}]] [relatchgen::clash $store {mcon A 0 0 34 34}] \
        [relatchgen::clash $store {mcon A 0 72 34 106}]
} -result {6 {} {}}

# The latch
test router-latch "dlxtp_1 closes a clock phase and its storage node on met1 and keeps its input pins clear" -body {
    set plan [relatchgen::plan_cell [relatchgen::latch_rows 1] {{D input} {GATE input} {Q output}}]
    list [expr {"met1" in [concat [net_layers $plan GN] [net_layers $plan GP]]}] \
        [expr {"met1" in [net_layers $plan s]}] [crowded_inputs $plan]
} -result {1 1 {}}

# The count of trials
test router-trials "a cell that cannot close within its count of trials is stopped, naming the net" -setup {
    set saved $::relatchgen::route_trials
    set ::relatchgen::route_trials 2
} -body {
    structure_plan ts_clkinv
} -cleanup {
    set ::relatchgen::route_trials $saved
} -returnCodes error -result {relatchgen: net C cannot be routed within 2 trials}

test router-trials-count "a plan records the count of trials it took" -body {
    dict get [structure_plan ts_tgate] trials
} -match regexp -result {^[1-9][0-9]*$}

# Column orders of a family: ts_skew, and an order of it whose inverter
# output is left off its drain, so that B reaches only gates
proc undriven_skew {} {
    set rows {}
    dict for {side items} [dict get $::structures ts_skew rows] {
        dict set rows $side [lmap item $items {expr {$item eq {diff B} ? {diff Z} : $item}}]
    }
    return $rows
}

test router-second-order "the second column order is taken when the first does not route" -body {
    set plan [relatchgen::plan_orders [list undriven [undriven_skew] closes [dict get $structures ts_skew rows]] \
        [dict get $structures ts_skew ports]]
    dict get $plan order
} -result closes

test router-no-order "a family whose every order fails is refused with each order's message" -body {
    relatchgen::plan_orders [list undriven [undriven_skew]] [dict get $structures ts_skew ports]
} -returnCodes error -result {relatchgen: no column order routes: order undriven: relatchgen: net B cannot be routed: it reaches gates and nothing drives it}

# Recorded spreads
test router-replay "recorded spreads are replayed in one trial and give the same cell" -body {
    set searched [structure_plan ts_clkinv]
    set record [dict create order "" spreads [dict get $searched spreads] rows [dict get $searched rows]]
    set replayed [relatchgen::plan_cell [dict get $structures ts_clkinv rows] [dict get $structures ts_clkinv ports] $record]
    list [dict get $replayed trials] [dict get $replayed replayed] \
        [expr {[dict get $replayed width] == [dict get $searched width]}] [expr {[dict get $searched trials] > 1}]
} -result {1 1 1 1}

test router-replay-stale "rows that no longer match their record go back to the search" -body {
    set record [dict create order "" spreads 0 rows [dict get $structures ts_tgate rows]]
    set plan [relatchgen::plan_cell [dict get $structures ts_clkinv rows] [dict get $structures ts_clkinv ports] $record]
    list [dict get $plan replayed] [expr {[dict get $plan trials] > 1}]
} -result {0 1}

test router-record-roundtrip "a written record reads back with its order, spreads and rows" -body {
    set folder [file join [::tcltest::temporaryDirectory] record_trip]
    set plan [dict replace [structure_plan ts_skew] order skew]
    relatchgen::write_record ts_skew $plan $folder
    set record [relatchgen::read_record ts_skew [file join $folder records]]
    list [dict get $record order] [expr {[dict get $record rows] eq [dict get $structures ts_skew rows]}] \
        [expr {[dict get $record spreads] eq [dict get $plan spreads]}]
} -cleanup {
    file delete -force $folder
} -result {skew 1 1}

test router-record-missing "a cell without a record has none" -body {
    relatchgen::read_record rlg12t__nokit_1 [::tcltest::temporaryDirectory]
} -result {}

test router-record-garbled "a record without its rows is refused" -body {
    set folder [file join [::tcltest::temporaryDirectory] record_garbled]
    file mkdir $folder
    set channel [open [file join $folder ts_skew.tcl] w]
    puts $channel "order skew\nspreads {0 8}"
    close $channel
    relatchgen::read_record ts_skew $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {relatchgen: the record * is garbled: it must hold order, rows and spreads}

test router-record-spread "a record with a spread that is not a whole count of units is refused" -body {
    set folder [file join [::tcltest::temporaryDirectory] record_spread]
    file mkdir $folder
    set channel [open [file join $folder ts_skew.tcl] w]
    puts $channel "order skew\nspreads {0 8.5}\nrows {N {} P {}}"
    close $channel
    relatchgen::read_record ts_skew $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {relatchgen: the record * has a spread '8.5' that is not a whole count of units}

# Gate contacts and their npc at the side edges
proc pcon_at {x1} {
    list pcon A $x1 373 [expr {$x1 + 34}] 407 rlg12t_gatecontact
}

test router-npc-left "a gate contact keeps its npc half the npc spacing from the left edge, and one grid step nearer is refused" -body {
    list [relatchgen::fits {} [list [pcon_at 47]] 460] [relatchgen::fits {} [list [pcon_at 46]] 460]
} -result {1 0}

test router-npc-right "a gate contact keeps its npc half the npc spacing from the right edge, where a mirrored cell puts its left one" -body {
    list [relatchgen::fits {} [list [pcon_at [expr {460 - 47 - 34}]]] 460] \
        [relatchgen::fits {} [list [pcon_at [expr {460 - 46 - 34}]]] 460]
} -result {1 0}

# Input pins and the straps of other nets' drain columns
test router-pin-strap "a pin over another net's drain column would cut its strap, over its own net's or beside it not" -body {
    set placement [relatchgen::place_rows [dict get $structures ts_outstage rows]]
    set drain [lindex [relatchgen::drain_columns $placement B] 0]
    set reach [expr {[relatchgen::pin_half] + $::relatchgen::li_space + $::relatchgen::li_half}]
    list [relatchgen::blocks_strap $placement A $drain] [relatchgen::blocks_strap $placement B $drain] \
        [relatchgen::blocks_strap $placement A [expr {$drain + $reach - 1}]] \
        [relatchgen::blocks_strap $placement A [expr {$drain + $reach}]]
} -result {1 0 1 0}
