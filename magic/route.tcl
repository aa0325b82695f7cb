# Cell router: li1 first, met1 where li1 cannot close a net

namespace eval ::relatchgen {
    # Spacing of each routed layer (li.3, m1.2, poly.2, ct.2, licon.2), and
    # the least distance of a routed shape from the cell's side edges, half
    # a spacing so that abutted cells keep the whole rule. A gate contact
    # keeps its npc, which the kit's GDS output grows 0.10 um around the
    # licon, half the npc spacing (npc.2, 0.27 um) from the edge.
    variable spacing [dict create li1 [units 0.17] met1 [units 0.14] poly [units 0.21] \
        mcon [units 0.19] pcon [units 0.17]]
    variable npc_enclosure [units 0.10]
    variable npc_space [units 0.27]
    variable edge_clearance [dict create li1 [units 0.085] met1 [units 0.07] poly [units 0.105] \
        pcon [expr {$npc_enclosure + $npc_space / 2}]]

    # Gate contact tile: its centre as drawn, half its height and half the
    # width of its poly
    variable pad_centre 390
    variable pad_half_height 33
    variable pad_poly_half 27

    # Half a met1 line, and the met1 of the jumper tiles along and across a wire
    variable met1_half [units 0.07]

    # Width of the bins of x in which the router keeps its shapes
    variable bin_width 128
    variable jumper_long 29
    variable jumper_short 23

    # Try every rip-up order up to this count of restarts, spread the gate
    # columns apart by up to this count of steps, and stop a cell after this
    # count of trial placements, each routed at every shift
    variable route_restarts 12
    variable spread_step [units 0.04]
    variable spread_count 16
    variable route_trials 34
}

# Pad centre range of a gate group: shared gates anywhere between the contact
# li1 of the rows, cut N gates up to a li1 space less half a pad above the
# middle, and cut P gates as far below it
proc ::relatchgen::pad_range {kind} {
    variable nstrip_top
    variable pstrip_bottom
    variable li_space
    variable pad_half_height
    set low [expr {$nstrip_top + $li_space + $pad_half_height}]
    set high [expr {$pstrip_bottom - $li_space - $pad_half_height}]
    set middle [expr {($low + $high) / 2}]
    switch -- $kind {
        shared {return [list $low $high]}
        N {return [list $low [expr {$middle - $pad_half_height + $li_space}]]}
        P {return [list [expr {$middle + $pad_half_height - $li_space}] $high]}
    }
}

# Levels of li1 trunks between the rows and of met1 trunks on the track grid
proc ::relatchgen::trunk_levels {layer} {
    variable nstrip_top
    variable pstrip_bottom
    variable li_space
    variable li_half
    set levels {}
    if {$layer eq "li1"} {
        set step [expr {$li_half}]
        for {set y [expr {$nstrip_top + $li_space + $li_half}]} \
                {$y <= $pstrip_bottom - $li_space - $li_half} {incr y $step} {
            lappend levels $y
        }
    } else {
        set pitch [units $::template::track_pitch]
        set height [units $::template::cell_height]
        set rail [expr {[units $::template::rail_width] / 2}]
        set clear [expr {[dict get $::relatchgen::spacing met1] + $::relatchgen::met1_half}]
        for {set y [units $::template::track_offset]} {$y < $height} {incr y $pitch} {
            if {$y >= $rail + $clear && $y <= $height - $rail - $clear} {
                lappend levels $y
            }
        }
    }
    return $levels
}

# Clamp a value into a range
proc ::relatchgen::clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# Return the first shape of another net that a candidate shape touches or
# comes nearer than the layer's spacing, reading only the bins of x near it
proc ::relatchgen::clash {store shape} {
    variable spacing
    variable bin_width
    lassign $shape layer net x1 y1 x2 y2
    if {![dict exists $store $layer]} {
        return ""
    }
    set space [dict get $spacing $layer]
    set cut [expr {$layer in {mcon pcon}}]

    # Read the bins of x near the shape in place, and pass over a shape at
    # the spacing or farther before comparing nets
    for {set bin [expr {($x1 - $space) / $bin_width}]} {$bin <= ($x2 + $space) / $bin_width} {incr bin} {
        if {![dict exists $store "$layer $bin"]} {
            continue
        }
        foreach other [dict get $store "$layer $bin"] {
            lassign $other - other_net a1 b1 a2 b2
            if {$a1 - $x2 >= $space || $x1 - $a2 >= $space || $b1 - $y2 >= $space || $y1 - $b2 >= $space} {
                continue
            }

            # Let a net touch its own shapes, but never place two of its
            # cuts closer than the cut spacing unless they are one cut
            if {$other_net eq $net && (!$cut || ($a1 == $x1 && $b1 == $y1 && $a2 == $x2 && $b2 == $y2))} {
                continue
            }
            return $other
        }
    }
    return ""
}

# Refuse a set of shapes that clashes with the store or leaves the cell
proc ::relatchgen::fits {store shapes width} {
    variable edge_clearance
    foreach shape $shapes {
        lassign $shape layer - x1 - x2
        if {[dict exists $edge_clearance $layer]} {
            set edge [dict get $edge_clearance $layer]
            if {$x1 < $edge || $x2 > $width - $edge} {
                return 0
            }
        }
        if {[clash $store $shape] ne ""} {
            return 0
        }
    }
    return 1
}

# Add shapes to the store, by layer, and to the bins of x that each spans,
# so that a clash check reads only the shapes near its candidate
proc ::relatchgen::store_add {store shapes} {
    variable bin_width
    foreach shape $shapes {
        lassign $shape layer - x1 - x2
        dict lappend store $layer $shape
        for {set bin [expr {$x1 / $bin_width}]} {$bin <= $x2 / $bin_width} {incr bin} {
            dict lappend store "$layer $bin" $shape
        }
    }
    return $store
}

# Shapes of a gate contact at (x, y) joined to the gates of a group
proc ::relatchgen::pad_shapes {group x y} {
    variable pad_half_height
    variable pad_poly_half
    variable li_half
    set net [dict get $group net]
    set shapes [list \
        [list poly $net [expr {$x - $pad_poly_half}] [expr {$y - $pad_half_height}] \
            [expr {$x + $pad_poly_half}] [expr {$y + $pad_half_height}]] \
        [list pcon $net [expr {$x - $li_half}] [expr {$y - $li_half}] \
            [expr {$x + $li_half}] [expr {$y + $li_half}] rlg12t_gatecontact] \
        [list li1 $net [expr {$x - $li_half}] [expr {$y - $pad_half_height}] \
            [expr {$x + $li_half}] [expr {$y + $pad_half_height}]]]

    # Strap the group's gates to the pad, and run cut gates up or down to it
    set left [expr {$x - $pad_poly_half}]
    set right [expr {$x + $pad_poly_half}]
    foreach gate [dict get $group gates] {
        lassign $gate gx half end row
        set left [expr {min($left, $gx - $half)}]
        set right [expr {max($right, $gx + $half)}]
        if {$row eq "N"} {
            lappend shapes [list poly $net [expr {$gx - $half}] $end [expr {$gx + $half}] $y]
        } elseif {$row eq "P"} {
            lappend shapes [list poly $net [expr {$gx - $half}] $y [expr {$gx + $half}] $end]
        }
    }
    if {$right - $left > 2 * $pad_poly_half} {
        lappend shapes [list poly $net $left [expr {$y - $pad_half_height}] $right [expr {$y + $pad_half_height}]]
    }
    return $shapes
}

# Pad positions of a gate group: its gates, the columns between them and the
# columns just outside
proc ::relatchgen::pad_columns {group} {
    set xs {}
    set gates [dict get $group gates]
    foreach gate $gates {
        lappend xs [lindex $gate 0]
    }
    set columns $xs
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend columns [expr {($a + $b) / 2}]
    }
    lassign [lindex $gates 0] first first_half
    lassign [lindex $gates end] last last_half
    lappend columns [expr {$first - $first_half - [contact_offset]}] [expr {$last + $last_half + [contact_offset]}]
    return $columns
}

# A li1 spine from a li1 terminal to a level
proc ::relatchgen::spine {net terminal y} {
    variable li_half
    lassign $terminal x half bottom top
    if {$y - $li_half >= $bottom && $y + $li_half <= $top} {
        return {}
    }
    if {$y > $top - $li_half} {
        return [list [list li1 $net [expr {$x - $li_half}] $top [expr {$x + $li_half}] [expr {$y + $li_half}]]]
    }
    return [list [list li1 $net [expr {$x - $li_half}] [expr {$y - $li_half}] [expr {$x + $li_half}] $bottom]]
}

# Shapes of a li1 to met1 jumper, long in x for a horizontal wire
proc ::relatchgen::jumper_shapes {net x y direction} {
    variable li_half
    variable jumper_long
    variable jumper_short
    if {$direction eq "h"} {
        set dx $jumper_long
        set dy $jumper_short
        set tile rlg12t_jumper
    } else {
        set dx $jumper_short
        set dy $jumper_long
        set tile rlg12t_jumperv
    }
    return [list \
        [list mcon $net [expr {$x - $li_half}] [expr {$y - $li_half}] [expr {$x + $li_half}] [expr {$y + $li_half}] $tile] \
        [list met1 $net [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]]
}

# A vertical met1 wire between two levels
proc ::relatchgen::met1_riser {net x y1 y2} {
    variable met1_half
    return [list [list met1 $net [expr {$x - $met1_half}] [expr {min($y1, $y2)}] \
        [expr {$x + $met1_half}] [expr {max($y1, $y2)}]]]
}

# Total length of the shapes along their longer side, as the cost of a route
proc ::relatchgen::route_cost {shapes} {
    set cost 0
    foreach shape $shapes {
        lassign $shape layer - x1 y1 x2 y2
        set length [expr {max($x2 - $x1, $y2 - $y1)}]
        if {$layer eq "met1"} {
            set length [expr {2 * $length}]
        }
        incr cost $length
    }
    return $cost
}

# Access variants of one terminal to a trunk at a level, each {shapes x}
proc ::relatchgen::access_variants {net terminal layer level} {
    variable li_half
    variable pad_half_height
    set variants {}
    if {[lindex $terminal 0] eq "li1"} {
        set place [lrange $terminal 1 end]
        lassign $place x half bottom top
        set spine [spine $net $place $level]
        if {$layer eq "li1"} {
            return [list [list $spine $x]]
        }
        lappend variants [list [concat $spine [jumper_shapes $net $x $level h]] $x]
        if {[llength $spine] > 0} {
            set at [clamp $level [expr {$bottom + $li_half}] [expr {$top - $li_half}]]
            lappend variants [list [concat [jumper_shapes $net $x $at v] [met1_riser $net $x $at $level]] $x]
        }
        return $variants
    }

    # Gate group: a pad at each position, joined by li1 or met1. The pad
    # of a group with cut gates keeps to its own row's edge of the channel,
    # so that the cut gates of the other row have room for theirs.
    set group [lindex $terminal 1]
    set li1_levels [trunk_levels li1]
    set between [expr {$level >= [lindex $li1_levels 0] && $level <= [lindex $li1_levels end]}]
    lassign [pad_range [dict get $group kind]] low high
    switch -- [dict get $group kind] {
        N {set y $low}
        P {set y $high}
        default {set y [clamp $level $low $high]}
    }
    foreach x [pad_columns $group] {
        set pad [pad_shapes $group $x $y]
        set joint [spine $net [list $x $li_half [expr {$y - $pad_half_height}] \
            [expr {$y + $pad_half_height}]] $level]
        if {$layer eq "li1"} {
            lappend variants [list [concat $pad $joint] $x]
        } elseif {$y == $level} {
            lappend variants [list [concat $pad [jumper_shapes $net $x $y h]] $x]
        } else {
            lappend variants [list [concat $pad [jumper_shapes $net $x $y v] [met1_riser $net $x $y $level]] $x]
            if {$between} {
                lappend variants [list [concat $pad $joint [jumper_shapes $net $x $level h]] $x]
            }
        }
    }
    return $variants
}

# Try to close a net with a trunk on one layer at one level; return
# {1 shapes}, or {0 {}} where it does not fit
proc ::relatchgen::trunk_route {store net terminals layer level width} {
    variable li_half
    variable met1_half
    set chosen {}
    set xs {}
    set trial $store
    foreach terminal $terminals {
        set found 0
        foreach variant [access_variants $net $terminal $layer $level] {
            lassign $variant shapes x
            if {[fits $trial $shapes $width]} {
                set chosen [concat $chosen $shapes]
                set trial [store_add $trial $shapes]
                lappend xs $x
                set found 1
                break
            }
        }
        if {!$found} {
            return {0 {}}
        }
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {$right > $left} {
        set half [expr {$layer eq "li1" ? $li_half : $met1_half}]
        set trunk [list $layer $net [expr {$left - $half}] [expr {$level - $half}] \
            [expr {$right + $half}] [expr {$level + $half}]]
        if {![fits $trial [list $trunk] $width]} {
            return {0 {}}
        }
        lappend chosen $trunk
    }
    set bridges [bridges $store $net $chosen]
    if {![fits $trial $bridges $width]} {
        return {0 {}}
    }
    return [list 1 [concat $chosen $bridges]]
}

# Fill every gap under the layer's spacing between two shapes of one net,
# since a notch breaks the spacing rule even within a net
proc ::relatchgen::bridges {store net shapes} {
    variable spacing
    set own $shapes
    foreach shape $shapes {
        set layer [lindex $shape 0]
        if {[dict exists $store $layer]} {
            foreach other [dict get $store $layer] {
                if {[lindex $other 1] eq $net && $other ni $own} {
                    lappend own $other
                }
            }
        }
    }
    set fills {}
    for {set i 0} {$i < [llength $shapes]} {incr i} {
        lassign [lindex $shapes $i] layer - x1 y1 x2 y2
        if {![dict exists $spacing $layer] || $layer in {mcon pcon}} {
            continue
        }
        set space [dict get $spacing $layer]
        foreach other $own {
            lassign $other other_layer - a1 b1 a2 b2
            if {$other_layer ne $layer} {
                continue
            }
            set dx [expr {max($a1 - $x2, $x1 - $a2)}]
            set dy [expr {max($b1 - $y2, $y1 - $b2)}]
            if {($dx <= 0 && $dy <= 0) || max($dx, $dy) >= $space} {
                continue
            }

            # Span the gap between the two, over their common side where they have one
            set left [expr {$dx > 0 ? min($x2, $a2) : max($x1, $a1)}]
            set right [expr {$dx > 0 ? max($x1, $a1) : min($x2, $a2)}]
            set bottom [expr {$dy > 0 ? min($y2, $b2) : max($y1, $b1)}]
            set top [expr {$dy > 0 ? max($y1, $b1) : min($y2, $b2)}]
            lappend fills [list $layer $net $left $bottom $right $top]
        }
    }
    return [lsort -unique $fills]
}

# Close one net on one trunk where it can, else join its terminals one by
# one to the tree grown so far, each on a trunk to a terminal of the tree,
# or, where maze is set and no trunk fits, on a maze path to the tree;
# return {1 shapes}, or {0 {}}
proc ::relatchgen::route_net {store net terminals width {maze 0}} {
    # Keep the channel between the rows for the gates' pads in the maze
    # round: a net that reaches no gate tries met1 first
    set layers {li1 met1}
    if {$maze && [lsearch -index 0 $terminals gate] < 0} {
        set layers {met1 li1}
    }
    lassign [route_trunk $store $net $terminals $width $layers] ok shapes
    if {$ok || [llength $terminals] < 2 || ([llength $terminals] < 3 && !$maze)} {
        return [list $ok $shapes]
    }
    set tree [lrange $terminals 0 0]
    set remaining [lrange $terminals 1 end]
    set routed {}
    while {[llength $remaining] > 0} {
        set best {}
        if {[llength $terminals] > 2} {
            foreach terminal $remaining {
                foreach member $tree {
                    lassign [route_trunk $store $net [list $member $terminal] $width $layers] ok shapes
                    if {$ok && ([llength $best] == 0 || [route_cost $shapes] < [lindex $best 0])} {
                        set best [list [route_cost $shapes] $terminal $shapes]
                    }
                }
            }
        }

        # Join the first terminal that a maze path reaches
        if {[llength $best] == 0 && $maze} {
            foreach terminal $remaining {
                lassign [maze_route $store $net $terminal $tree $routed $width] ok shapes
                if {$ok} {
                    set best [list [route_cost $shapes] $terminal $shapes]
                    break
                }
            }
        }
        if {[llength $best] == 0} {
            return {0 {}}
        }
        lassign $best - terminal shapes
        set store [store_add $store $shapes]
        set routed [concat $routed $shapes]
        lappend tree $terminal
        set remaining [lsearch -all -inline -not -exact $remaining $terminal]
    }
    return [list 1 $routed]
}

# Close a set of terminals on one trunk: the cheapest li1 route, else the
# cheapest met1 route; return {1 shapes}, or {0 {}} where neither closes it
proc ::relatchgen::route_trunk {store net terminals width {layers {li1 met1}}} {
    foreach layer $layers {
        set best {}
        foreach level [trunk_levels $layer] {
            lassign [trunk_route $store $net $terminals $layer $level $width] ok shapes
            if {!$ok} {
                continue
            }
            set cost [route_cost $shapes]
            if {[llength $best] == 0 || $cost < [lindex $best 0]} {
                set best [list $cost $shapes]
            }
        }
        if {[llength $best] > 0} {
            return [list 1 [lindex $best 1]]
        }
    }
    return {0 {}}
}
