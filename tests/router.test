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

# Gate groups: a cut gate joins its neighbours on its net, but a group
# never holds cut gates of both rows
proc group_summary {rows} {
    lmap group [relatchgen::gate_groups [relatchgen::place_rows $rows]] {
        list [dict get $group kind] [dict get $group net] [llength [dict get $group gates]]
    }
}

test router-group-merge "a cut P gate beside a shared gate of its net joins it in one group of kind P" -body {
    group_summary [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y} {gate MN1 E 0.65 0.15 cut} {diff VGND}} \
        P {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {gate MP1 A 1.30 0.15 cut} {diff VPWR}}]
} -result {{N E 1} {P A 2}}

test router-group-rows "cut gates of one net in both rows stay in two groups, each with the shared gate it touches first" -body {
    group_summary [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y} {gate MN1 A 0.65 0.15 cut} {diff VGND} {gate MN2 C 0.65 0.15 cut} {diff Y}} \
        P {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {gate MP1 B 1.30 0.15 cut} {diff VPWR} {gate MP2 A 1.30 0.15 cut} {diff Y}}]
} -result {{N A 2} {N C 1} {P B 1} {P A 1}}

# Pads of cut groups keep to their own row's edge of the channel
test router-pad-edge "the pad of a cut P group sits at the top of its range and of a cut N group at the bottom, a shared one at the level" -body {
    set level [lindex [relatchgen::trunk_levels li1] 4]
    set found {}
    foreach kind {P N shared} {
        set group [dict create kind $kind net A gates [list [list 500 15 [expr {$kind eq "P" ? 470 : 200}] $kind]]]
        set variant [lindex [relatchgen::access_variants A [list gate $group] li1 $level] 0]
        set pcon [lsearch -inline -index 0 [lindex $variant 0] pcon]
        lappend found [expr {([lindex $pcon 3] + [lindex $pcon 5]) / 2}]
    }
    list [expr {[lindex $found 0] == [lindex [relatchgen::pad_range P] 1]}] \
        [expr {[lindex $found 1] == [lindex [relatchgen::pad_range N] 0]}] [expr {[lindex $found 2] == $level}]
} -result {1 1 1}

# Maze paths: a store where every single trunk between an N contact and a P
# contact is cut, by a li1 wall through the channel and met1 bars on the
# upper tracks at the left and on the lower tracks at the right
proc maze_store {} {
    set shapes {{li1 Z 480 204 520 466}}
    foreach track [relatchgen::trunk_levels met1] {
        if {$track >= 374} {
            lappend shapes [list met1 Z 200 [expr {$track - 14}] 450 [expr {$track + 14}]]
        } else {
            lappend shapes [list met1 Z 550 [expr {$track - 14}] 800 [expr {$track + 14}]]
        }
    }
    relatchgen::store_add [dict create] $shapes
}

test router-maze "a net that no trunk closes closes on a maze path of li1 and met1 that fits the store" -body {
    set store [maze_store]
    set terminals {{li1 150 17 66 204} {li1 850 17 466 734}}
    lassign [relatchgen::route_net $store A $terminals 1000 0] trunk_ok
    lassign [relatchgen::route_net $store A $terminals 1000 1] maze_ok shapes
    list $trunk_ok $maze_ok [relatchgen::fits $store $shapes 1000] \
        [expr {[llength [lsearch -all -index 0 $shapes mcon]] >= 2}]
} -result {0 1 1 1}

test router-maze-neck "a maze path ends on its net's wire only where a whole line width lies on it, one grid step off is refused" -body {
    set wires {{li1 A 1011 238 1377 272}}
    list [relatchgen::maze_on_wire $wires li1 1360 255] [relatchgen::maze_on_wire $wires li1 1361 255] \
        [relatchgen::maze_on_wire $wires li1 1360 256] [relatchgen::maze_on_wire $wires li1 1376 272] \
        [relatchgen::maze_on_wire $wires met1 1360 255]
} -result {1 0 0 0 0}

test router-maze-count "a maze search stops at its count of expanded nodes" -setup {
    set saved $::relatchgen::maze_expansions
    set ::relatchgen::maze_expansions 5
} -body {
    lindex [relatchgen::route_net [maze_store] A {{li1 150 17 66 204} {li1 850 17 466 734}} 1000 1] 0
} -cleanup {
    set ::relatchgen::maze_expansions $saved
} -result 0

# Output pins on a P contact, and the access track of a pin
test router-output-p-contact "an output without a drain column takes its pin on a P contact at a site column" -body {
    set rows [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y} {gate MN1 A 0.65 0.15} {diff VGND}} \
        P {{diff Y} {gate MP0 A 1.30 0.15} {diff VPWR} {gate MP1 A 1.30 0.15} {diff Y}}]
    set plan [relatchgen::plan_cell $rows {{A input} {Y output}}]
    set label [lsearch -inline -index 0 [dict get $plan labels] Y]
    lassign [lindex $label 2] x1 y1 x2 y2
    set on_contact 0
    foreach contact [dict get $plan placement contacts] {
        if {[dict get $contact net] eq "Y" && [dict get $contact side] eq "P" && [dict get $contact x] == ($x1 + $x2) / 2
                && [dict get $contact bottom] == $y1 && [dict get $contact top] == $y2} {
            set on_contact 1
        }
    }
    list $on_contact [expr {(($x1 + $x2) / 2) in [relatchgen::site_columns [dict get $plan width]]}]
} -result {1 1}

test router-pin-access "a pin's via sits on the upper track between the rows where the pin covers it, else on the nearest track it covers" -body {
    set upper [expr {[relatchgen::units $::template::track_offset] + 5 * [relatchgen::units $::template::track_pitch]}]
    set channel [relatchgen::pin_access A {li1 A 100 306 152 432}]
    set contact [relatchgen::pin_access A {li1 A 100 466 152 726}]
    list [expr {([lindex $channel 0 3] + [lindex $channel 0 5]) / 2 == $upper}] \
        [expr {([lindex $contact 0 3] + [lindex $contact 0 5]) / 2}]
} -result {1 510}

# Input pins go over the largest group of their net
test router-input-largest "an input pin goes over the pad of its net's largest gate group" -body {
    set rows [dict create \
        N {{diff Y} {gate MN0 A 0.65 0.15} {diff VGND} {gate MN1 B 0.65 0.15} {diff Y} {gate MN2 A 0.65 0.15} {diff VGND} {gate MN3 A 0.65 0.15} {diff Y}} \
        P {{diff Y} {gate MP0 A 1.30 0.15} {diff VPWR} {gate MP1 B 1.30 0.15} {diff Y} {gate MP2 A 1.30 0.15} {diff VPWR} {gate MP3 A 1.30 0.15} {diff Y}}]
    set plan [relatchgen::plan_cell $rows {{A input} {B input} {Y output}}]
    lassign [lindex [lsearch -inline -index 0 [dict get $plan labels] A] 2] x1 - x2
    expr {($x1 + $x2) / 2 > [lindex [dict get $plan placement xs] 1]}
} -result 1
