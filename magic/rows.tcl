# Device-row placer

namespace eval ::relatchgen {
    # Finger tiles by row, width and length in um. The keeper tiles are drawn
    # for the template's keeper_length, 0.18 um. The narrow fingers serve the
    # clock gate: the NMOS of its output stage and the PMOS of its NAND2's
    # enable input.
    variable finger_tiles {
        {N 0.65 0.15 rlg12t_nfinger}
        {P 1.30 0.15 rlg12t_pfinger}
        {N 0.42 0.15 rlg12t_nfinger_narrow}
        {P 0.42 0.15 rlg12t_pfinger_narrow}
        {N 0.42 0.18 rlg12t_nkeeper}
        {P 0.42 0.18 rlg12t_pkeeper}
    }

    # Diffusion contact tiles by row and diffusion width in um, with the
    # bottom and top of their li1 in internal units
    variable contact_tiles {
        {N 0.65 rlg12t_ncontact 66 204}
        {N 0.42 rlg12t_nnarrow 79 145}
        {P 1.30 rlg12t_pcontact 466 734}
        {P 0.42 rlg12t_pnarrow 655 721}
    }

    # NMOS diffusion starts and PMOS diffusion ends this far from the rails,
    # and gate poly runs past the diffusion by poly.8's endcap
    variable nmos_bottom 70
    variable pmos_top    730
    variable poly_endcap [units 0.13]
}

# Find the finger tile of a device, refusing a size that has none
proc ::relatchgen::finger_tile {side name width length} {
    variable finger_tiles
    check_device $name $width $length
    foreach entry $finger_tiles {
        lassign $entry tile_side tile_width tile_length tile
        if {$tile_side eq $side && [units $tile_width] == [units $width]
                && [units $tile_length] == [units $length]} {
            return $tile
        }
    }
    error "relatchgen: device $name has no finger tile for a $width um wide $side device at $length um"
}

# Find the contact tile of a diffusion width, with its li1 span
proc ::relatchgen::contact_tile {side width net} {
    variable contact_tiles
    foreach entry $contact_tiles {
        lassign $entry tile_side tile_width tile bottom top
        if {$tile_side eq $side && [units $tile_width] == $width} {
            return [list $tile $bottom $top]
        }
    }
    error "relatchgen: no contact tile for net $net on [expr {$width / double($::relatchgen::scale)}] um of $side diffusion"
}

# Distance from a gate edge to the centre of its neighbouring contact: the
# tiles' 0.06 um from licon to gate poly and half a licon
proc ::relatchgen::contact_offset {} {
    variable li_half
    return [expr {[units 0.06] + $li_half}]
}

# Distance from a gate centre to the centre of its neighbouring contact
proc ::relatchgen::half_pitch {length} {
    return [expr {[units $length] / 2 + [contact_offset]}]
}

# Least distance from a gate centre to the contact it shares with another
# gate: the half pitch, or on the wider side of a width change the 0.25 um
# that its diffusion must run past the gate (poly.7), since the wide
# diffusion ends at the narrow contact's centre
proc ::relatchgen::contact_reach {gate other broken} {
    set reach [half_pitch [dict get $gate length]]
    if {!$broken && [units [dict get $gate width]] > [units [dict get $other width]]} {
        set reach [expr {max($reach, [units [dict get $gate length]] / 2 + [units 0.25])}]
    }
    return $reach
}

# Split one row into its gates and the diffusion gaps around them. A gate
# column of the other row may face an empty position ({none}), where this
# row has no device and its diffusion ends on either side.
proc ::relatchgen::parse_row {side items} {
    if {[llength $items] == 0} {
        error "relatchgen: the $side row is empty"
    }
    set gates {}
    set gaps {}
    set gap {}
    set previous ""
    foreach item $items {
        set kind [lindex $item 0]
        switch -- $kind {
            diff {
                if {[llength $item] ni {2 3} || ([llength $item] == 3 && [lindex $item 2] ne "open")} {
                    error "relatchgen: the $side row has a garbled diffusion column {$item}"
                }
                if {[llength $gap] == 2} {
                    error "relatchgen: the $side row has three diffusion columns side by side at {$item}"
                }
                lappend gap [list [lindex $item 1] [expr {[llength $item] == 2}]]
            }
            gate {
                if {[llength $item] ni {5 6} || ([llength $item] == 6 && [lindex $item 5] ne "cut")} {
                    error "relatchgen: the $side row has a garbled gate column {$item}"
                }
                lassign $item - name net width length cut
                if {[llength $gap] == 0} {
                    error "relatchgen: the $side row has no diffusion column before gate $name"
                }
                lappend gaps $gap
                set gap {}
                lappend gates [dict create name $name net $net width $width length $length empty 0 \
                    cut [expr {$cut eq "cut"}] tile [finger_tile $side $name $width $length]]
            }
            none {
                if {[llength $item] != 1} {
                    error "relatchgen: the $side row has a garbled empty position {$item}"
                }
                lappend gaps $gap
                set gap {}
                lappend gates [dict create name "" net "" width 0 length 0 empty 1 cut 1 tile ""]
            }
            default {
                error "relatchgen: the $side row has an item of unknown kind {$item}"
            }
        }
        set previous $kind
    }
    set devices [lsearch -all -exact [lmap gate $gates {dict get $gate empty}] 0]
    if {$previous eq "gate" || [llength $devices] == 0} {
        error "relatchgen: the $side row must hold gates between diffusion columns"
    }
    lappend gaps $gap

    # Refuse an open end, an open column at a diffusion break, and a
    # diffusion column beside an empty position that ends no device
    set count [llength $gates]
    for {set index 0} {$index <= $count} {incr index} {
        set gap [lindex $gaps $index]
        set left [expr {$index > 0 && ![dict get [lindex $gates [expr {$index - 1}]] empty]}]
        set right [expr {$index < $count && ![dict get [lindex $gates $index] empty]}]
        if {!$left && !$right && [llength $gap] > 0} {
            error "relatchgen: the $side row has a diffusion column with no gate beside it at position $index"
        }
        if {$left != $right && [llength $gap] != 1} {
            error "relatchgen: the $side row has a diffusion break at its end"
        }
        if {[llength $gap] == 2 || $left != $right} {
            foreach column $gap {
                if {![lindex $column 1]} {
                    error "relatchgen: the $side row leaves net [lindex $column 0] uncontacted at an end or a break"
                }
            }
        }
    }
    return [dict create gates $gates gaps $gaps]
}

# Refuse rows whose gate columns do not line up or disagree on a gate net;
# a device that faces an empty position stands alone, like a cut gate
proc ::relatchgen::check_rows {nrow prow} {
    set ngates [dict get $nrow gates]
    set pgates [dict get $prow gates]
    if {[llength $ngates] != [llength $pgates]} {
        error "relatchgen: the rows disagree on the gate columns: N has [llength $ngates], P has [llength $pgates]"
    }
    foreach n $ngates p $pgates {
        if {[dict get $n empty] && [dict get $p empty]} {
            error "relatchgen: a gate column is empty in both rows"
        }
        if {[dict get $n empty] || [dict get $p empty]} {
            continue
        }
        set pair "[dict get $n name] and [dict get $p name]"
        if {[dict get $n cut] != [dict get $p cut]} {
            error "relatchgen: the rows disagree on cutting the gate poly of $pair"
        }
        if {![dict get $n cut] && [dict get $n net] ne [dict get $p net]} {
            error "relatchgen: the rows disagree on the gate net of $pair: N has [dict get $n net], P has [dict get $p net]"
        }
    }
}

# Place both rows: gate columns, contact columns, fingers and diffusion fill,
# with the first gate column at x = 0 and every pair of gate columns a
# further spread apart, one spread for all pairs or a list of one a pair
proc ::relatchgen::place_rows {rows {spread 0}} {
    variable contact_half
    variable diff_space
    variable nmos_bottom
    variable pmos_top
    foreach side {N P} {
        if {![dict exists $rows $side]} {
            error "relatchgen: the cell description has no $side row"
        }
        set parsed($side) [parse_row $side [dict get $rows $side]]
    }
    check_rows $parsed(N) $parsed(P)
    check_net_names $rows
    set count [llength [dict get $parsed(N) gates]]
    set break_span [expr {2 * $contact_half + $diff_space}]

    # Stand a device that faces an empty position alone, like a cut gate
    for {set k 0} {$k < $count} {incr k} {
        foreach side {N P} other {P N} {
            if {[dict get [lindex [dict get $parsed($other) gates] $k] empty]} {
                dict set parsed($side) gates [lreplace [dict get $parsed($side) gates] $k $k \
                    [dict replace [lindex [dict get $parsed($side) gates] $k] cut 1]]
            }
        }
    }

    # Space each pair of gate columns for the wider need of the two rows. A
    # row with an empty position needs nothing beside it, but its next gate
    # keeps a diffusion break from the last gate before the empty positions.
    set xs [list 0]
    for {set k 0} {$k < $count - 1} {incr k} {
        set span 0
        foreach side {N P} {
            set gap [lindex [dict get $parsed($side) gaps] [expr {$k + 1}]]
            set gates [dict get $parsed($side) gates]
            lassign [lrange $gates $k [expr {$k + 1}]] left right
            if {[dict get $right empty]} {
                continue
            }
            if {[dict get $left empty]} {
                for {set last [expr {$k - 1}]} {$last >= 0 && [dict get [lindex $gates $last] empty]} {incr last -1} {}
                if {$last >= 0} {
                    set before [lindex $gates $last]
                    set reach [expr {[half_pitch [dict get $before length]] + $break_span \
                        + [half_pitch [dict get $right length]]}]
                    set need [expr {$reach - ([lindex $xs $k] - [lindex $xs $last])}]
                    set span [expr {max($span, $need)}]
                }
                continue
            }
            set broken [expr {[llength $gap] == 2}]
            set need [expr {[contact_reach $left $right $broken] + [contact_reach $right $left $broken]}]
            if {[llength $gap] == 2} {
                incr need $break_span
            }
            set span [expr {max($span, $need)}]
        }
        set extra [expr {[llength $spread] == 1 ? $spread : [lindex $spread $k]}]
        lappend xs [expr {[lindex $xs end] + $span + $extra}]
    }

    # Line up a shared contact with the other row's contact of the same net
    # that ends a diffusion beside an empty position, where its range
    # allows, so that the two make a drain column that an output pin or a
    # strap can take
    for {set index 1} {$index < $count} {incr index} {
        set n [contact_range [dict get $parsed(N) gates] [dict get $parsed(N) gaps] $xs $index]
        set p [contact_range [dict get $parsed(P) gates] [dict get $parsed(P) gaps] $xs $index]
        if {[llength $n] != 3 || [llength $p] != 3 || [lindex $n 0] ne [lindex $p 0]} {
            continue
        }
        if {[lindex $n 1] != [lindex $n 2] && [lindex $p 1] != [lindex $p 2]} {
            continue
        }
        set low [expr {max([lindex $n 1], [lindex $p 1])}]
        set high [expr {min([lindex $n 2], [lindex $p 2])}]
        if {$low <= $high} {
            set aligned(N,$index) [expr {$low + ($high - $low) / 2}]
            set aligned(P,$index) $aligned(N,$index)
        }
    }

    set fingers {}
    set contacts {}
    set fills {}
    foreach side {N P} {
        set gates [dict get $parsed($side) gates]
        set gaps [dict get $parsed($side) gaps]

        # Place the fingers
        foreach gate $gates x $xs {
            set width [units [dict get $gate width]]
            if {$side eq "N"} {
                set bottom $nmos_bottom
                set top [expr {$nmos_bottom + $width}]
            } else {
                set bottom [expr {$pmos_top - $width}]
                set top $pmos_top
            }
            lappend fingers [dict merge $gate [dict create side $side x $x bottom $bottom top $top \
                half [half_pitch [dict get $gate length]] gate_half [expr {[units [dict get $gate length]] / 2}]]]
        }
        set row_fingers [lrange $fingers end-[expr {$count - 1}] end]

        # Place the contact columns of each gap; an empty position ends the
        # diffusion like the row's end
        for {set index 0} {$index <= $count} {incr index} {
            set gap [lindex $gaps $index]
            set left [expr {$index > 0 ? [lindex $row_fingers [expr {$index - 1}]] : ""}]
            set right [expr {$index < $count ? [lindex $row_fingers $index] : ""}]
            if {$left ne "" && [dict get $left empty]} {
                set left ""
            }
            if {$right ne "" && [dict get $right empty]} {
                set right ""
            }
            if {$left eq "" && $right eq ""} {
                continue
            }
            if {$left eq ""} {
                set net [lindex $gap 0 0]
                lappend contacts [row_contact $side $net [expr {[dict get $right x] - [dict get $right half]}] \
                    [units [dict get $right width]]]
                continue
            }
            if {$right eq ""} {
                set net [lindex $gap 0 0]
                lappend contacts [row_contact $side $net [expr {[dict get $left x] + [dict get $left half]}] \
                    [units [dict get $left width]]]
                continue
            }
            set start [expr {[dict get $left x] + [dict get $left half]}]
            set end [expr {[dict get $right x] - [dict get $right half]}]
            set left_width [units [dict get $left width]]
            set right_width [units [dict get $right width]]
            if {[llength $gap] == 2} {
                lappend contacts [row_contact $side [lindex $gap 0 0] $start $left_width]
                lappend contacts [row_contact $side [lindex $gap 1 0] $end $right_width]
                continue
            }
            lassign [lindex $gap 0] net contacted

            # Contact a width change even on an open series node: the narrow
            # contact keeps the wide diffusion 0.075 um from the narrow poly
            # (poly.4), and the wide diffusion runs 0.25 um past its own gate
            # (poly.7)
            set middle ""
            set range [contact_range $gates $gaps $xs $index]
            if {[llength $range] == 3} {
                lassign $range - low high
                set middle [expr {$low + ($high - $low) / 2}]
            }
            if {[info exists aligned($side,$index)]} {
                set middle $aligned($side,$index)
            }
            if {$contacted || $left_width != $right_width} {
                lappend contacts [row_contact $side $net $middle [expr {min($left_width, $right_width)}]]
            }
            if {$left_width == $right_width} {
                if {$end > $start} {
                    lappend fills [list $side $start $end $left_width]
                }
            } else {
                if {$middle > $start} {
                    lappend fills [list $side $start $middle $left_width]
                }
                if {$end > $middle} {
                    lappend fills [list $side $middle $end $right_width]
                }
            }
        }
    }
    return [dict create fingers $fingers contacts $contacts fills $fills xs $xs]
}

# The net and the least and greatest x of the one contact of a gap between
# two gate columns, or of the contact that ends the diffusion beside an
# empty position; an empty list where the gap has two contacts or none
proc ::relatchgen::contact_range {gates gaps xs index} {
    set gap [lindex $gaps $index]
    if {[llength $gap] != 1} {
        return {}
    }
    set left [lindex $gates [expr {$index - 1}]]
    set right [lindex $gates $index]
    set left_x [lindex $xs [expr {$index - 1}]]
    set right_x [lindex $xs $index]
    lassign [lindex $gap 0] net contacted
    if {[dict get $left empty] && [dict get $right empty]} {
        return {}
    }
    if {[dict get $right empty]} {
        set x [expr {$left_x + [half_pitch [dict get $left length]]}]
        return [list $net $x $x]
    }
    if {[dict get $left empty]} {
        set x [expr {$right_x - [half_pitch [dict get $right length]]}]
        return [list $net $x $x]
    }
    if {!$contacted && [units [dict get $left width]] == [units [dict get $right width]]} {
        return {}
    }
    return [list $net [expr {$left_x + [contact_reach $left $right 0]}] [expr {$right_x - [contact_reach $right $left 0]}]]
}

# One contact column: tile, position, net and the span of its li1
proc ::relatchgen::row_contact {side net x width} {
    lassign [contact_tile $side $width $net] tile bottom top
    return [dict create side $side net $net x $x width $width tile $tile bottom $bottom top $top]
}

# Diffusion rectangle of a fill: N rows grow up from nmos_bottom, P rows down
# from pmos_top
proc ::relatchgen::fill_rect {side x1 x2 width} {
    variable nmos_bottom
    variable pmos_top
    if {$side eq "N"} {
        return [list $x1 $nmos_bottom $x2 [expr {$nmos_bottom + $width}]]
    }
    return [list $x1 [expr {$pmos_top - $width}] $x2 $pmos_top]
}

# Shift a placement right by dx
proc ::relatchgen::shift_placement {placement dx} {
    set fingers {}
    foreach finger [dict get $placement fingers] {
        lappend fingers [dict set finger x [expr {[dict get $finger x] + $dx}]]
    }
    set contacts {}
    foreach contact [dict get $placement contacts] {
        lappend contacts [dict set contact x [expr {[dict get $contact x] + $dx}]]
    }
    set fills {}
    foreach fill [dict get $placement fills] {
        lassign $fill side x1 x2 width
        lappend fills [list $side [expr {$x1 + $dx}] [expr {$x2 + $dx}] $width]
    }
    set xs {}
    foreach x [dict get $placement xs] {
        lappend xs [expr {$x + $dx}]
    }
    return [dict create fingers $fingers contacts $contacts fills $fills xs $xs]
}

# Refuse two nets whose names differ only in case, since CDL joins them
proc ::relatchgen::check_net_names {rows} {
    set nets {}
    foreach side {N P} {
        foreach item [dict get $rows $side] {
            if {[lindex $item 0] eq "none"} {
                continue
            }
            set net [lindex $item [expr {[lindex $item 0] eq "gate" ? 2 : 1}]]
            foreach other $nets {
                if {$other ne $net && [string equal -nocase $other $net]} {
                    error "relatchgen: nets $other and $net differ only in case, which CDL does not tell apart"
                }
            }
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
}
