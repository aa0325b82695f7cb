# Maze router: joins one terminal to a net's tree where no trunk can

namespace eval ::relatchgen {
    # Step of the x grid, the cost of a jumper and of a bend, the count of
    # grid nodes one search may expand before it gives up, and the count of
    # searches again without the nodes beside a notch fill that did not fit
    variable maze_step [units 0.11]
    variable maze_jumper_cost 60
    variable maze_bend_cost 20
    variable maze_expansions 6000
    variable maze_retries 4
}

# The y levels of the maze: li1 runs only between the rows, met1 runs along
# the tracks and rises through the li1 levels to a jumper
proc ::relatchgen::maze_levels {} {
    set li1 [trunk_levels li1]
    set met1 [lsort -integer -unique [concat [trunk_levels met1] $li1]]
    return [dict create li1 $li1 met1 $met1 tracks [trunk_levels met1]]
}

# Shapes of a straight wire between two grid nodes of one layer
proc ::relatchgen::maze_wire {layer net x1 y1 x2 y2} {
    variable li_half
    variable met1_half
    set half [expr {$layer eq "li1" ? $li_half : $met1_half}]
    return [list [list $layer $net [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]]
}

# The footprint of a jumper in either direction, to check before its
# direction is known
proc ::relatchgen::maze_jumper_room {net x y} {
    variable li_half
    variable jumper_long
    return [list [list mcon $net [expr {$x - $li_half}] [expr {$y - $li_half}] [expr {$x + $li_half}] [expr {$y + $li_half}]] \
        [list met1 $net [expr {$x - $jumper_long}] [expr {$y - $jumper_long}] [expr {$x + $jumper_long}] [expr {$y + $jumper_long}]]]
}

# Access nodes of a terminal: each {layer x y cost shapes} that fits the store,
# the cheapest at each node
proc ::relatchgen::maze_access {store net terminal width} {
    set best [dict create]
    foreach layer {li1 met1} {
        foreach level [trunk_levels $layer] {
            foreach variant [access_variants $net $terminal $layer $level] {
                lassign $variant shapes x
                set key [list $layer $x $level]
                set cost [route_cost $shapes]
                if {[dict exists $best $key] && [lindex [dict get $best $key] 0] <= $cost} {
                    continue
                }
                if {[fits $store $shapes $width]} {
                    dict set best $key [list $cost $shapes]
                }
            }
        }
    }
    set nodes {}
    dict for {key value} $best {
        lappend nodes [concat $key $value]
    }
    return $nodes
}

# Join a terminal to a net's tree with the cheapest path of li1 and met1 over
# a grid; the tree is given as its terminals and its routed shapes. Return
# {1 shapes}, or {0 {}} where no path fits within the count of expansions.
proc ::relatchgen::maze_route {store net terminal tree routed width} {
    variable maze_step
    variable maze_retries
    variable jumper_long
    variable li_half
    set levels [maze_levels]

    # Start from every access of the terminal, and end at every access of
    # the tree's terminals or on any li1 or met1 wire the net already has
    set starts [maze_access $store $net $terminal $width]
    set goals [dict create]
    set wires {}
    foreach shape $routed {
        if {[lindex $shape 0] in {li1 met1} && [lindex $shape 1] eq $net} {
            lappend wires $shape
        }
    }
    foreach member $tree {
        foreach node [maze_access $store $net $member $width] {
            lassign $node layer x y cost shapes
            set key [list $layer $x $y]
            if {![dict exists $goals $key] || [lindex [dict get $goals $key] 0] > $cost} {
                dict set goals $key [list $cost $shapes]
            }
        }
    }
    if {[llength $starts] == 0 || ([dict size $goals] == 0 && [llength $wires] == 0)} {
        return {0 {}}
    }

    # Lay the x grid over the cell, with every access column on it
    set edge [dict get $::relatchgen::edge_clearance li1]
    set xs {}
    for {set x [expr {$edge + $li_half}]} {$x <= $width - $edge - $li_half} {incr x $maze_step} {
        lappend xs $x
    }
    foreach node $starts {
        lappend xs [lindex $node 1]
    }
    dict for {key -} $goals {
        lappend xs [lindex $key 1]
    }
    set xs [lsort -integer -unique $xs]
    set goal_spans {}
    foreach x [lsort -integer -unique [lmap key [dict keys $goals] {lindex $key 1}]] {
        lappend goal_spans [list $x $x]
    }
    foreach wire $wires {
        lappend goal_spans [list [lindex $wire 2] [lindex $wire 4]]
    }

    # Search again, without the nodes next to a notch fill that did not fit,
    # up to the count of retries
    set forbidden [dict create]
    for {set retry 0} {$retry <= $maze_retries} {incr retry} {
        set reached [maze_search $store $net $starts $goals $wires $xs $goal_spans $levels $width $forbidden]
        if {$reached eq ""} {
            return {0 {}}
        }
        lassign [maze_path $store $net $reached $goals $width] ok result
        if {$ok} {
            return [list 1 $result]
        }
        lassign $result - - x1 y1 x2 y2
        set near [expr {$jumper_long + [dict get $::relatchgen::spacing met1]}]
        foreach node [maze_nodes $reached] {
            lassign $node - x y
            if {$x >= $x1 - $near && $x <= $x2 + $near && $y >= $y1 - $near && $y <= $y2 + $near} {
                dict set forbidden $node 1
            }
        }
    }
    return {0 {}}
}

# The search of one maze: return the nodes reached, each with its cost and
# the node it was reached from, or an empty string where no goal is reached
# within the count of expansions
proc ::relatchgen::maze_search {store net starts goals wires xs goal_spans levels width forbidden} {
    variable maze_jumper_cost
    variable maze_bend_cost
    variable maze_expansions

    # Search from the starts in order of cost, with the x distance to the
    # nearest goal column as a lower bound of what is left
    set queue [dict create]
    set current ""
    set reached [dict create]
    foreach node $starts {
        lassign $node layer x y cost shapes
        set key [list $layer $x $y]
        if {![dict exists $reached $key] || [lindex [dict get $reached $key] 0] > $cost} {
            dict set reached $key [list $cost "" $shapes ""]
            maze_push queue current [expr {$cost + [maze_bound $x $goal_spans]}] [list $key $cost]
        }
    }
    set expansions 0
    set found ""
    while {[dict size $queue] > 0} {
        lassign [maze_pop queue current] key cost
        if {$key eq "sink"} {
            set found $cost
            break
        }
        if {[lindex [dict get $reached $key] 0] < $cost} {
            continue
        }
        if {[incr expansions] > $maze_expansions} {
            return ""
        }
        lassign $key layer x y

        # Reach the sink from a goal access or from a node on the net's wire
        set finish ""
        if {[dict exists $goals $key]} {
            set finish [lindex [dict get $goals $key] 0]
        } elseif {[maze_on_wire $wires $layer $x $y]} {
            set finish 0
        }
        if {$finish ne ""} {
            set total [expr {$cost + $finish}]
            if {![dict exists $reached sink] || [lindex [dict get $reached sink] 0] > $total} {
                dict set reached sink [list $total $key {} ""]
                maze_push queue current $total [list sink $total]
            }
        }

        # Step to each neighbour whose wire fits
        set previous [lindex [dict get $reached $key] 1]
        foreach step [maze_steps $levels $xs $layer $x $y] {
            lassign $step next_layer nx ny
            set next [list $next_layer $nx $ny]
            if {[dict exists $forbidden $next]} {
                continue
            }
            if {$next_layer ne $layer} {
                set shapes [maze_jumper_room $net $x $y]
                set added $maze_jumper_cost
            } else {
                set shapes [maze_wire $layer $net $x $y $nx $ny]
                set added [route_cost $shapes]
                if {$previous ne "" && [lindex $previous 0] eq $layer
                        && (([lindex $previous 1] == $x) != ($nx == $x))} {
                    incr added $maze_bend_cost
                }
            }
            set total [expr {$cost + $added}]
            if {[dict exists $reached $next] && [lindex [dict get $reached $next] 0] <= $total} {
                continue
            }
            if {![fits $store $shapes $width]} {
                continue
            }
            dict set reached $next [list $total $key {} ""]
            maze_push queue current [expr {$total + [maze_bound $nx $goal_spans]}] [list $next $total]
        }
    }
    if {$found eq ""} {
        return ""
    }
    return $reached
}

# The nodes of the cheapest path, from its start to its goal
proc ::relatchgen::maze_nodes {reached} {
    set key [lindex [dict get $reached sink] 1]
    set nodes [list $key]
    while {[set previous [lindex [dict get $reached $key] 1]] ne ""} {
        set nodes [linsert $nodes 0 $previous]
        set key $previous
    }
    return $nodes
}

# Put an entry in the queue of costs, and keep the least cost at hand
proc ::relatchgen::maze_push {queue_name current_name priority entry} {
    upvar 1 $queue_name queue $current_name current
    dict lappend queue $priority $entry
    if {$current eq "" || $priority < $current} {
        set current $priority
    }
}

# Take the first entry of the least cost out of the queue
proc ::relatchgen::maze_pop {queue_name current_name} {
    upvar 1 $queue_name queue $current_name current
    while {![dict exists $queue $current]} {
        incr current
    }
    set entries [dict get $queue $current]
    if {[llength $entries] > 1} {
        dict set queue $current [lrange $entries 1 end]
    } else {
        dict unset queue $current
    }
    return [lindex $entries 0]
}

# A lower bound of the cost from column x to the nearest goal: a goal
# column, or the x span of one of the net's wires
proc ::relatchgen::maze_bound {x spans} {
    set least ""
    foreach span $spans {
        lassign $span low high
        set distance [expr {max(0, $low - $x, $x - $high)}]
        if {$least eq "" || $distance < $least} {
            set least $distance
        }
    }
    return [expr {$least eq "" ? 0 : $least}]
}

# Whether a wire of the layer centred on a node lies wholly on one of the
# net's wires, so that a path that ends there meets the wire at full width
# and leaves no neck narrower than a line
proc ::relatchgen::maze_on_wire {wires layer x y} {
    variable li_half
    variable met1_half
    set half [expr {$layer eq "li1" ? $li_half : $met1_half}]
    foreach wire $wires {
        lassign $wire wire_layer - x1 y1 x2 y2
        if {$wire_layer eq $layer && $x - $half >= $x1 && $x + $half <= $x2
                && $y - $half >= $y1 && $y + $half <= $y2} {
            return 1
        }
    }
    return 0
}

# The neighbours of a node: along x on li1 and on met1 tracks, along y
# between levels, and through a jumper where both layers have the level
proc ::relatchgen::maze_steps {levels xs layer x y} {
    set steps {}
    set index [lsearch -exact -integer -sorted $xs $x]
    set ys [dict get $levels $layer]
    set level [lsearch -exact -integer -sorted $ys $y]
    if {$layer eq "li1" || $y in [dict get $levels tracks]} {
        foreach offset {-1 1} {
            set other [lindex $xs [expr {$index + $offset}]]
            if {$index + $offset >= 0 && $other ne ""} {
                lappend steps [list $layer $other $y]
            }
        }
    }
    foreach offset {-1 1} {
        set other [lindex $ys [expr {$level + $offset}]]
        if {$level + $offset >= 0 && $other ne ""} {
            lappend steps [list $layer $x $other]
        }
    }
    set other_layer [expr {$layer eq "li1" ? "met1" : "li1"}]
    if {$y in [dict get $levels $other_layer]} {
        lappend steps [list $other_layer $x $y]
    }
    return $steps
}

# Rebuild the cheapest path from the search: the start's access, the wires
# run by run with the jumpers between them, and the goal's access; return
# {1 shapes}, or {0 shape} with the first shape that does not fit, the fills
# of the path's notches included
proc ::relatchgen::maze_path {store net reached goals width} {
    set nodes [maze_nodes $reached]
    set shapes [lindex [dict get $reached [lindex $nodes 0]] 2]
    if {[dict exists $goals [lindex $nodes end]]} {
        set shapes [concat $shapes [lindex [dict get $goals [lindex $nodes end]] 1]]
    }

    # Draw each straight run of steps as one wire, so that no two pieces of
    # a bend leave a gap, and a jumper along the met1 it meets
    set run_start ""
    for {set k 0} {$k < [llength $nodes] - 1} {incr k} {
        lassign [lindex $nodes $k] layer x y
        lassign [lindex $nodes [expr {$k + 1}]] next_layer nx ny
        if {$layer eq $next_layer} {
            if {$run_start eq ""} {
                set run_start [list $x $y]
            }
            lassign [lindex $nodes [expr {$k + 2}]] after_layer ax ay
            set straight [expr {$after_layer eq $layer && (($ax == $nx) == ($nx == $x))}]
            if {!$straight} {
                set shapes [concat $shapes [maze_wire $layer $net {*}$run_start $nx $ny]]
                set run_start ""
            }
            continue
        }
        set met1_side [expr {$layer eq "met1" ? $k - 1 : $k + 2}]
        set direction h
        if {$met1_side >= 0 && $met1_side < [llength $nodes]} {
            lassign [lindex $nodes $met1_side] - mx my
            if {$mx == $x && $my != $y} {
                set direction v
            }
        }
        set shapes [concat $shapes [jumper_shapes $net $x $y $direction]]
    }
    set trial $store
    foreach shape [concat $shapes [bridges $store $net $shapes]] {
        if {![fits $trial [list $shape] $width]} {
            return [list 0 $shape]
        }
        set trial [store_add $trial [list $shape]]
    }
    return [list 1 [concat $shapes [bridges $store $net $shapes]]]
}
