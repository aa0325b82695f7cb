# Device-row placer and router tests

# Rows of one gate column, and of two gate columns A and B around a shared
# diffusion column
proc one_gate_rows {nsize psize} {
    dict create \
        N [list {diff VGND} [list gate MN0 A {*}$nsize] {diff Y}] \
        P [list {diff VPWR} [list gate MP0 A {*}$psize] {diff Y}]
}

proc two_gate_rows {nfirst nsecond pfirst psecond {shared {diff X}}} {
    dict create \
        N [list {diff VGND} [list gate MN0 A {*}$nfirst] $shared [list gate MN1 B {*}$nsecond] {diff Y}] \
        P [list {diff VPWR} [list gate MP0 A {*}$pfirst] $shared [list gate MP1 B {*}$psecond] {diff Y}]
}

# Tile of the shared contact of a width change in one row, and the least
# distance from the wide diffusion to the narrow gate poly over every spread
# that plan_cell tries
proc width_change {rows side} {
    set tiles {}
    set least ""
    for {set step 0} {$step <= $::relatchgen::spread_count} {incr step} {
        set placement [relatchgen::place_rows $rows [expr {$step * $::relatchgen::spread_step}]]
        set fingers {}
        foreach finger [dict get $placement fingers] {
            if {[dict get $finger side] eq $side} {
                lappend fingers $finger
            }
        }
        lassign $fingers wide narrow
        if {[dict get $wide width] < [dict get $narrow width]} {
            lassign $fingers narrow wide
        }
        set direction [expr {[dict get $narrow x] > [dict get $wide x] ? 1 : -1}]
        set edge [expr {[dict get $narrow x] - $direction * [dict get $narrow gate_half]}]
        set reaches [list [expr {[dict get $wide x] + $direction * [dict get $wide half]}]]
        foreach fill [dict get $placement fills] {
            lassign $fill fill_side x1 x2 width
            if {$fill_side eq $side && $width == [relatchgen::units [dict get $wide width]]} {
                lappend reaches $x1 $x2
            }
        }
        foreach reach $reaches {
            set distance [expr {$direction * ($edge - $reach)}]
            if {$least eq "" || $distance < $least} {
                set least $distance
            }
        }
        foreach contact [dict get $placement contacts] {
            if {[dict get $contact side] eq $side && [dict get $contact net] eq "X"} {
                lappend tiles [dict get $contact tile]
            }
        }
    }
    list {*}[lsort -unique $tiles] [expr {$least >= 15 ? "clear" : "only $least"}]
}

set unit_n {0.65 0.15}
set unit_p {1.30 0.15}
set keeper {0.42 0.18}
set p_row {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y}}

# Device refusals
test placer-width-041 "a device 0.41 um wide is refused" -body {
    relatchgen::place_rows [one_gate_rows {0.41 0.15} $unit_p]
} -returnCodes error -match glob -result "relatchgen: device MN0 is 0.41 um wide, narrower than 0.42 um*"

test placer-width-0415 "a device 0.415 um wide, one grid step short, is refused" -body {
    relatchgen::place_rows [one_gate_rows $unit_n {0.415 0.18}]
} -returnCodes error -match glob -result "relatchgen: device MP0 is 0.415 um wide, narrower than 0.42 um*"

test placer-length-017 "a device at 0.17 um, an unknown length, is refused" -body {
    relatchgen::place_rows [one_gate_rows {0.65 0.17} $unit_p]
} -returnCodes error -match glob -result "relatchgen: device MN0 has length 0.17 um, not 0.15 or 0.18*"

test placer-no-tile "a valid size without a finger tile is refused" -body {
    relatchgen::place_rows [one_gate_rows {0.55 0.15} $unit_p]
} -returnCodes error -match glob -result "relatchgen: device MN0 has no finger tile for a 0.55 um wide N device at 0.15 um*"

# Row refusals
test placer-gate-count "rows with different gate counts are refused" -body {
    relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y} {gate MN1 A 0.65 0.15} {diff VGND}} P $p_row]
} -returnCodes error -match glob -result "relatchgen: the rows disagree on the gate columns: N has 2, P has 1*"

test placer-gate-net "rows that disagree on the gate net of an uncut column are refused" -body {
    relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y}} P {{diff VPWR} {gate MP0 B 1.30 0.15} {diff Y}}]
} -returnCodes error -match glob -result "relatchgen: the rows disagree on the gate net of MN0 and MP0*"

test placer-cut-one-row "a gate poly cut in one row only is refused" -body {
    relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15 cut} {diff Y}} P $p_row]
} -returnCodes error -match glob -result "relatchgen: the rows disagree on cutting the gate poly of MN0 and MP0*"

test placer-garbled-gate "a gate item with too few fields is refused" -body {
    relatchgen::place_rows [dict create N {{diff VGND} {gate MN0 A 0.65} {diff Y}} P $p_row]
} -returnCodes error -match glob -result "relatchgen: the N row has a garbled gate column*"

test placer-gate-first "a row that starts with a gate is refused" -body {
    relatchgen::place_rows [dict create N {{gate MN0 A 0.65 0.15} {diff Y}} P $p_row]
} -returnCodes error -match glob -result "relatchgen: the N row has no diffusion column before gate MN0*"

test placer-open-end "an uncontacted diffusion column at the row end is refused" -body {
    relatchgen::place_rows [dict create N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y open}} P $p_row]
} -returnCodes error -match glob -result "relatchgen: the N row leaves net Y uncontacted*"

test placer-three-columns "three diffusion columns side by side are refused" -body {
    relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y} {diff VGND} {diff Z} {gate MN1 A 0.65 0.15} {diff Y}} \
        P {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {gate MP1 A 1.30 0.15} {diff VPWR}}]
} -returnCodes error -match glob -result "relatchgen: the N row has three diffusion columns side by side*"

# Cell refusals
test placer-undriven "an internal net only on one gate column cannot be routed" -body {
    relatchgen::plan_cell [dict create \
        N {{diff VGND} {gate MN0 X 0.65 0.15} {diff Y}} P {{diff VPWR} {gate MP0 X 1.30 0.15} {diff Y}}] \
        {{Y output}}
} -returnCodes error -match glob -result "relatchgen: net X cannot be routed*"

test placer-undriven-cut "an internal net only on two cut gates cannot be routed" -body {
    relatchgen::plan_cell [dict create \
        N {{diff VGND} {gate MN0 X 0.65 0.15 cut} {diff Y}} P {{diff VPWR} {gate MP0 X 1.30 0.15 cut} {diff Y}}] \
        {{Y output}}
} -returnCodes error -match glob -result "relatchgen: net X cannot be routed*"

test placer-vpwr-n-row "a VPWR contact in the N row is refused" -body {
    relatchgen::plan_cell [dict create \
        N {{diff VPWR} {gate MN0 A 0.65 0.15} {diff Y}} P $p_row] {{A input} {Y output}}
} -returnCodes error -match glob -result "relatchgen: net VPWR has a contact in the N row*"

# Finger tiles
test placer-keeper-tile "a device at the feedback length gets the keeper tile" -body {
    set placement [relatchgen::place_rows [one_gate_rows $keeper $keeper]]
    lmap finger [dict get $placement fingers] {dict get $finger tile}
} -result {rlg12t_nkeeper rlg12t_pkeeper}

test placer-unit-tile "a unit device gets the unit finger tile" -body {
    set placement [relatchgen::place_rows [relatchgen::inverter_rows 1]]
    lmap finger [dict get $placement fingers] {dict get $finger tile}
} -result {rlg12t_nfinger rlg12t_pfinger}

test placer-width-042 "a device exactly 0.42 um wide at 0.18 um is accepted with 84 units of diffusion" -body {
    set placement [relatchgen::place_rows [one_gate_rows {0.42 0.18} {0.420 0.18}]]
    lmap finger [dict get $placement fingers] {list [dict get $finger bottom] [dict get $finger top]}
} -result {{70 154} {646 730}}

# Width changes (poly.4)
test placer-change-n-narrowing "N unit to keeper: narrow shared contact, wide diffusion clear of the keeper poly" -body {
    width_change [two_gate_rows $unit_n $keeper $unit_p $unit_p] N
} -result {rlg12t_nnarrow clear}

test placer-change-n-widening "N keeper to unit: narrow shared contact, wide diffusion clear of the keeper poly" -body {
    width_change [two_gate_rows $keeper $unit_n $unit_p $unit_p] N
} -result {rlg12t_nnarrow clear}

test placer-change-p-narrowing "P unit to keeper: narrow shared contact, wide diffusion clear of the keeper poly" -body {
    width_change [two_gate_rows $unit_n $unit_n $unit_p $keeper] P
} -result {rlg12t_pnarrow clear}

test placer-change-p-widening "P keeper to unit: narrow shared contact, wide diffusion clear of the keeper poly" -body {
    width_change [two_gate_rows $unit_n $unit_n $keeper $unit_p] P
} -result {rlg12t_pnarrow clear}

test placer-change-open "an open shared column gets a contact across a width change, and none without one" -body {
    set placement [relatchgen::place_rows [two_gate_rows $unit_n $keeper $unit_p $unit_p {diff X open}]]
    set found {}
    foreach contact [dict get $placement contacts] {
        if {[dict get $contact net] eq "X"} {
            lappend found [dict get $contact side] [dict get $contact tile]
        }
    }
    set found
} -result {N rlg12t_nnarrow}

# Gate spacing
test placer-spacing-unit "gate columns at 0.15 um are at least 88 units apart" -body {
    lassign [dict get [relatchgen::place_rows [two_gate_rows $unit_n $unit_n $unit_p $unit_p]] xs] first second
    expr {$second - $first >= 88 ? "clear" : "only [expr {$second - $first}]"}
} -result clear

test placer-spacing-keeper "two gate columns at 0.18 um are at least 94 units apart" -body {
    lassign [dict get [relatchgen::place_rows [two_gate_rows $keeper $keeper $keeper $keeper]] xs] first second
    expr {$second - $first >= 94 ? "clear" : "only [expr {$second - $first}]"}
} -result clear

test placer-spacing-break "a diffusion break adds at least 104 units between gate columns" -body {
    set shared [dict get [relatchgen::place_rows [two_gate_rows $unit_n $unit_n $unit_p $unit_p]] xs]
    set broken [dict get [relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y} {diff VGND} {gate MN1 B 0.65 0.15} {diff Y}} \
        P {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {diff VPWR} {gate MP1 B 1.30 0.15} {diff Y}}]] xs]
    set added [expr {([lindex $broken 1] - [lindex $broken 0]) - ([lindex $shared 1] - [lindex $shared 0])}]
    expr {$added >= 104 ? "clear" : "only $added"}
} -result clear

# inv_4 on the placer
test placer-inv4-width "inv_4 is 460 units, five sites, wide" -body {
    dict get [relatchgen::inverter_plan 4] width
} -result 460

test placer-inv4-output "the Y label of inv_4 lies on a site column" -body {
    set plan [relatchgen::inverter_plan 4]
    set label [lsearch -inline -index 0 [dict get $plan labels] Y]
    lassign [lindex $label 2] x1 - x2
    expr {($x1 + $x2) / 2 in [relatchgen::site_columns [dict get $plan width]]}
} -result 1

test placer-inv4-pins "both pins of inv_4 pass the track check" -body {
    foreach label [dict get [relatchgen::inverter_plan 4] labels] {
        relatchgen::check_pin [lindex $label 0] {*}[lindex $label 2]
    }
} -result {}

# Net names
test placer-net-case "nets whose names differ only in case are refused" -body {
    relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.42 0.18} {diff y open} {gate MN1 B 0.42 0.18} {diff Y}} \
        P {{diff VPWR} {gate MP0 A 0.42 0.18} {diff Y} {gate MP1 B 0.42 0.18} {diff VPWR}}]
} -returnCodes error -result {relatchgen: nets y and Y differ only in case, which CDL does not tell apart}

# Width changes (poly.7): the wide diffusion runs 0.25 um past its own gate
proc wide_overhang {rows side} {
    set least ""
    for {set step 0} {$step <= $::relatchgen::spread_count} {incr step} {
        set placement [relatchgen::place_rows $rows [expr {$step * $::relatchgen::spread_step}]]
        set fingers [lsearch -all -inline -index 1 [lmap finger [dict get $placement fingers] {
            list $finger [dict get $finger side]}] $side]
        lassign [lmap entry $fingers {lindex $entry 0}] first second
        set wide [expr {[dict get $first width] > [dict get $second width] ? $first : $second}]
        foreach contact [dict get $placement contacts] {
            if {[dict get $contact side] eq $side && [dict get $contact net] eq "X"} {
                set reach [expr {abs([dict get $contact x] - [dict get $wide x]) - [dict get $wide gate_half]}]
                if {$least eq "" || $reach < $least} {
                    set least $reach
                }
            }
        }
    }
    expr {$least >= 50 ? "clear" : "only $least"}
}

test placer-overhang-n "N unit to keeper: the unit diffusion runs 0.25 um past its gate" -body {
    list [wide_overhang [two_gate_rows $unit_n $keeper $unit_p $unit_p] N] \
        [wide_overhang [two_gate_rows $keeper $unit_n $unit_p $unit_p] N]
} -result {clear clear}

test placer-overhang-p "P unit to keeper: the unit diffusion runs 0.25 um past its gate" -body {
    list [wide_overhang [two_gate_rows $unit_n $unit_n $unit_p $keeper] P] \
        [wide_overhang [two_gate_rows $unit_n $unit_n $keeper $unit_p] P]
} -result {clear clear}

# Empty positions: a device that faces no device in the other row
proc empty_rows {middle_n middle_p} {
    dict create \
        N [list {diff VGND} {gate MN0 A 0.65 0.15} {diff Y} {*}$middle_n {diff Y} {gate MN2 C 0.65 0.15} {diff VGND}] \
        P [list {diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {*}$middle_p {diff Y} {gate MP2 C 1.30 0.15} {diff VPWR}]
}

test placer-empty-alone "a device facing an empty position stands alone as a cut gate and the empty one gets no tile" -body {
    set placement [relatchgen::place_rows [empty_rows {none} {{gate MP1 B 1.30 0.15}}]]
    set found {}
    foreach finger [dict get $placement fingers] {
        lappend found [dict get $finger side] [dict get $finger empty] [dict get $finger cut] [dict get $finger tile]
    }
    lrange $found 4 7
} -result {N 1 1 {}}

test placer-empty-break "the next device after an empty position keeps a whole diffusion break from the one before" -body {
    set xs [dict get [relatchgen::place_rows [empty_rows {none} {{gate MP1 B 1.30 0.15}}]] xs]
    set span [expr {[lindex $xs 2] - [lindex $xs 0]}]
    set need [expr {2 * [relatchgen::half_pitch 0.15] + 2 * $::relatchgen::contact_half + $::relatchgen::diff_space}]
    expr {$span >= $need ? "clear" : "only $span of $need"}
} -result clear

test placer-empty-contacts "the diffusion ends in a contact on each side of an empty position" -body {
    set placement [relatchgen::place_rows [empty_rows {none} {{gate MP1 B 1.30 0.15}}]]
    lmap contact [dict get $placement contacts] {
        expr {[dict get $contact side] eq "N" ? [dict get $contact net] : [continue]}
    }
} -result {VGND Y Y VGND}

test placer-empty-both "a column empty in both rows is refused" -body {
    relatchgen::place_rows [empty_rows {none} {none}]
} -returnCodes error -result {relatchgen: a gate column is empty in both rows}

test placer-empty-garbled "an empty position with more fields is refused" -body {
    relatchgen::place_rows [empty_rows {{none B}} {{gate MP1 B 1.30 0.15}}]
} -returnCodes error -result {relatchgen: the N row has a garbled empty position {none B}}

test placer-empty-open-end "an open diffusion column beside an empty position is refused" -body {
    relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y open} none} \
        P {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {gate MP1 A 1.30 0.15} {diff VPWR}}]
} -returnCodes error -result {relatchgen: the N row leaves net Y uncontacted at an end or a break}

test placer-empty-stray "a diffusion column between two empty positions is refused" -body {
    relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.65 0.15} {diff Y} none {diff Z} none {diff Y} {gate MN3 A 0.65 0.15} {diff VGND}} \
        P {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {gate MP1 A 1.30 0.15} {diff VPWR} {gate MP2 A 1.30 0.15}
           {diff Y} {gate MP3 A 1.30 0.15} {diff VPWR}}]
} -returnCodes error -result {relatchgen: the N row has a diffusion column with no gate beside it at position 2}

test placer-empty-end-break "two diffusion columns beside an empty position are refused" -body {
    relatchgen::place_rows [empty_rows {{diff Z} none} {{gate MP1 B 1.30 0.15}}]
} -returnCodes error -result {relatchgen: the N row has a diffusion break at its end}

# Drain columns beside an empty position
test placer-align-drain "a shared contact lines up with the other row's contact of its net that ends beside an empty position" -body {
    set placement [relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.42 0.15} {diff Y} none} \
        P {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {gate MP1 A 1.30 0.15} {diff VPWR}}] 20]
    relatchgen::drain_columns $placement Y
} -result 44

test placer-align-ranges "two shared contacts of one net, both free to move, stay in the middle of their own ranges" -body {
    set placement [relatchgen::place_rows [dict create \
        N {{diff VGND} {gate MN0 A 0.42 0.15} {diff Y} {gate MN1 B 0.65 0.15} {diff VGND}} \
        P {{diff VPWR} {gate MP0 A 1.30 0.15} {diff Y} {gate MP1 B 1.30 0.15} {diff VPWR}}] 20]
    lmap contact [dict get $placement contacts] {
        expr {[dict get $contact net] eq "Y" ? [dict get $contact x] : [continue]}
    }
} -result {54 64}
