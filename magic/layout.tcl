# Cell layout from a row description: placement, pins and routes

# Fixed shapes of a placement: rails, contact li1, rail spines and gate poly
proc ::relatchgen::fixed_shapes {placement width} {
    variable li_half
    variable poly_endcap
    set height [units $::template::cell_height]
    set rail [expr {[units $::template::rail_width] / 2}]

    # Mark the shapes that the rails and tiles already draw
    set shapes [list \
        [list li1 VGND 0 -$li_half $width $li_half drawn] \
        [list li1 VPWR 0 [expr {$height - $li_half}] $width [expr {$height + $li_half}] drawn] \
        [list met1 VGND 0 -$rail $width $rail drawn] \
        [list met1 VPWR 0 [expr {$height - $rail}] $width [expr {$height + $rail}] drawn]]

    # Contact li1, run to the rail on the supply nets
    foreach contact [dict get $placement contacts] {
        set x [dict get $contact x]
        set net [dict get $contact net]
        set side [dict get $contact side]
        set bottom [dict get $contact bottom]
        set top [dict get $contact top]
        lappend shapes [list li1 $net [expr {$x - $li_half}] $bottom [expr {$x + $li_half}] $top drawn]
        if {($net eq "VGND" && $side eq "P") || ($net eq "VPWR" && $side eq "N")} {
            error "relatchgen: net $net has a contact in the $side row, which no rail can reach"
        }
        if {$net eq "VGND"} {
            lappend shapes [list li1 $net [expr {$x - $li_half}] 0 [expr {$x + $li_half}] $bottom]
        } elseif {$net eq "VPWR"} {
            lappend shapes [list li1 $net [expr {$x - $li_half}] $top [expr {$x + $li_half}] $height]
        }
    }

    # Finger poly, and the poly that joins an uncut N and P gate
    set fingers [dict get $placement fingers]
    set count [expr {[llength $fingers] / 2}]
    foreach finger $fingers {
        if {[dict get $finger empty]} {
            continue
        }
        set x [dict get $finger x]
        set half [dict get $finger gate_half]
        lappend shapes [list poly [dict get $finger net] [expr {$x - $half}] \
            [expr {[dict get $finger bottom] - $poly_endcap}] [expr {$x + $half}] \
            [expr {[dict get $finger top] + $poly_endcap}] drawn]
    }
    for {set k 0} {$k < $count} {incr k} {
        set n [lindex $fingers $k]
        set p [lindex $fingers [expr {$k + $count}]]
        if {![dict get $n cut]} {
            set x [dict get $n x]
            set half [expr {min([dict get $n gate_half], [dict get $p gate_half])}]
            lappend shapes [list poly [dict get $n net] [expr {$x - $half}] [dict get $n top] \
                [expr {$x + $half}] [dict get $p bottom]]
        }
    }
    return $shapes
}

# Gate groups: runs of neighbouring gate columns on one net. A cut gate
# joins the run of its neighbours on its net, so that one pad serves them
# all, but a group never holds cut gates of both rows, since its pad must
# keep to its cut row's half of the channel; its kind is the row of its cut
# gates, or shared where it has none. Each gate is {x half end row}, where
# end is the edge of a cut gate's row that its poly leaves from.
proc ::relatchgen::gate_groups {placement} {
    set fingers [dict get $placement fingers]
    set count [expr {[llength $fingers] / 2}]
    set groups {}
    set open {}
    for {set k 0} {$k < $count} {incr k} {
        set n [lindex $fingers $k]
        set p [lindex $fingers [expr {$k + $count}]]

        # List this column's gates: one shared gate, or a cut gate a row
        set column {}
        if {![dict get $n cut]} {
            set half [expr {min([dict get $n gate_half], [dict get $p gate_half])}]
            lappend column [list shared [dict get $n net] [list [dict get $n x] $half [dict get $n top] shared]]
        } else {
            foreach finger [list $n $p] row {N P} {
                if {![dict get $finger empty]} {
                    set end [expr {$row eq "P" ? [dict get $finger bottom] : [dict get $finger top]}]
                    lappend column [list $row [dict get $finger net] [list [dict get $finger x] \
                        [dict get $finger gate_half] $end $row]]
                }
            }
        }

        # Extend an open group of the previous column on the same net whose
        # kind agrees, else open a new one; close the groups left behind
        set still {}
        foreach entry $column {
            lassign $entry row net gate
            set joined 0
            for {set index 0} {$index < [llength $open]} {incr index} {
                set group [lindex $open $index]
                set kind [dict get $group kind]
                if {[dict get $group net] ne $net || !($kind eq $row || $kind eq "shared" || $row eq "shared")} {
                    continue
                }
                dict lappend group gates $gate
                if {$kind eq "shared"} {
                    dict set group kind $row
                }
                lappend still $group
                set open [lreplace $open $index $index]
                set joined 1
                break
            }
            if {!$joined} {
                lappend still [dict create kind $row net $net gates [list $gate]]
            }
        }
        set groups [concat $groups $open]
        set open $still
    }

    # List shared groups first, then those of N and of P, each from the left
    set sorted {}
    foreach kind {shared N P} {
        foreach group [lsort -integer -command {apply {{a b} {
            expr {[lindex [dict get $a gates] 0 0] - [lindex [dict get $b gates] 0 0]}
        }}} [concat $groups $open]] {
            if {[dict get $group kind] eq $kind} {
                lappend sorted $group
            }
        }
    }
    return $sorted
}

# Shift the placement so that its first contact keeps half a diffusion space
# from the cell edge, and list the shifts that put a column of every output
# on a site column
proc ::relatchgen::cell_shifts {placement outputs} {
    variable contact_half
    variable diff_space
    set site [units $::template::site_width]
    set margin [expr {$contact_half + $diff_space / 2}]
    set xs {}
    foreach contact [dict get $placement contacts] {
        lappend xs [dict get $contact x]
    }
    set least [expr {$margin - [tcl::mathfunc::min {*}$xs]}]
    set shifts {}
    for {set dx $least} {$dx < $least + $site} {incr dx} {
        set width [expr {(([tcl::mathfunc::max {*}$xs] + $dx + $margin + $site - 1) / $site) * $site}]
        set columns [site_columns $width]
        set ok 1
        foreach net $outputs {
            set found 0
            foreach x [output_columns $placement $net] {
                if {$x + $dx in $columns} {
                    set found 1
                }
            }
            if {!$found} {
                set ok 0
            }
        }
        if {$ok} {
            lappend shifts [list $width $dx]
        }
    }
    if {[llength $outputs] == 0 || [llength $shifts] == 0} {
        set width [expr {(([tcl::mathfunc::max {*}$xs] + $least + $margin + $site - 1) / $site) * $site}]
        lappend shifts [list $width $least]
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 $shifts]]
}

# Columns that can carry the pin of an output: its drain columns, or where
# it has none, its P contacts
proc ::relatchgen::output_columns {placement net} {
    set columns [drain_columns $placement $net]
    if {[llength $columns] > 0} {
        return $columns
    }
    foreach contact [dict get $placement contacts] {
        if {[dict get $contact net] eq $net && [dict get $contact side] eq "P"} {
            lappend columns [dict get $contact x]
        }
    }
    return $columns
}

# Columns where a net has an N and a P contact at the same x
proc ::relatchgen::drain_columns {placement net} {
    set n {}
    set p {}
    foreach contact [dict get $placement contacts] {
        if {[dict get $contact net] eq $net} {
            lappend [expr {[dict get $contact side] eq "N" ? "n" : "p"}] [dict get $contact x]
        }
    }
    set columns {}
    foreach x $n {
        if {$x in $p} {
            lappend columns $x
        }
    }
    return $columns
}

# Whether a pin on a site column would cover the strap between the N and P
# contacts of another net's drain column
proc ::relatchgen::blocks_strap {placement name column} {
    variable li_half
    variable li_space
    set reach [expr {[pin_half] + $li_space + $li_half}]
    foreach contact [dict get $placement contacts] {
        set net [dict get $contact net]
        if {$net eq $name || $net in {VGND VPWR}} {
            continue
        }
        if {abs([dict get $contact x] - $column) < $reach && [dict get $contact x] in [drain_columns $placement $net]} {
            return 1
        }
    }
    return 0
}

# Place the pins: outputs on a drain strap at a site column, inputs beside a
# pad of their gates, any other port on a free pin; return the shapes, the
# terminals that stand for them and the labels
proc ::relatchgen::place_pins {store placement groups ports width} {
    variable li_half
    variable pad_centre
    variable pad_half_height
    set pin_half [pin_half]
    lassign [dict get [signal_bands] pin] pin_bottom pin_top
    set columns [site_columns $width]
    set shapes {}
    set terminals {}
    set labels {}
    set used_groups {}

    # Place outputs first, since only a drain on a site column can carry one
    set ordered [concat [lsearch -all -inline -index 1 $ports output] \
        [lsearch -all -inline -not -index 1 $ports output]]
    foreach port $ordered {
        lassign $port name direction
        set options {}

        # Widen a drain on a site column into the output pin
        if {$direction eq "output"} {
            foreach x [drain_columns $placement $name] {
                if {$x ni $columns} {
                    continue
                }
                foreach contact [dict get $placement contacts] {
                    if {[dict get $contact x] == $x && [dict get $contact net] eq $name} {
                        if {[dict get $contact side] eq "N"} {
                            set bottom [dict get $contact top]
                            set low [dict get $contact bottom]
                        } else {
                            set top [dict get $contact bottom]
                            set high [dict get $contact top]
                        }
                    }
                }
                set pin [list li1 $name [expr {$x - $pin_half}] $bottom [expr {$x + $pin_half}] $top]
                lappend options [list [list $pin] [list li1 $x $pin_half $low $high] ""]
            }

            # Widen a P contact on a site column into the pin where the
            # output has no drain column
            if {[llength [drain_columns $placement $name]] == 0} {
                foreach contact [dict get $placement contacts] {
                    set x [dict get $contact x]
                    if {[dict get $contact net] ne $name || [dict get $contact side] ne "P" || $x ni $columns} {
                        continue
                    }
                    set low [dict get $contact bottom]
                    set high [dict get $contact top]
                    set pin [list li1 $name [expr {$x - $pin_half}] $low [expr {$x + $pin_half}] $high]
                    lappend options [list [list $pin] [list li1 $x $pin_half $low $high] ""]
                }
            }
        }

        # Put an input pin over a pad of its largest gate group that has
        # room, the first group of that size and the pad nearest a site
        # column first, and over another net's drain column only where no
        # other place has room, since the pin would cut that column's strap
        if {$direction eq "input"} {
            set pads {}
            set index 0
            foreach group $groups {
                if {[dict get $group net] eq $name} {
                    lassign [pad_range [dict get $group kind]] low high
                    set y [clamp $pad_centre $low $high]

                    # Keep the pad of a cut N gate as near its own row as
                    # still meets the pin, so that the P gate of the same
                    # column has room for its pad; a cut P gate's pad at
                    # the pin's height is already in the upper part of its
                    # range
                    if {[dict get $group kind] eq "N"} {
                        set y [clamp [expr {$pin_bottom - $pad_half_height + $li_half}] $low $high]
                    }
                    foreach x [pad_columns $group] {
                        foreach column $columns {
                            if {abs($column - $x) < $pin_half + $li_half} {
                                set blocks [blocks_strap $placement $name $column]
                                lappend pads [list [expr {abs($column - $x)}] $index $x $y $column $blocks \
                                    [expr {-[llength [dict get $group gates]]}]]
                            }
                        }
                    }
                }
                incr index
            }
            set ordered [lsort -integer -index 5 [lsort -integer -index 6 \
                [lsort -integer -index 1 [lsort -integer -index 0 $pads]]]]
            foreach pad $ordered {
                lassign $pad - index x y column
                set pin [list li1 $name [expr {$column - $pin_half}] $pin_bottom [expr {$column + $pin_half}] $pin_top]
                lappend options [list [concat [list $pin] [pad_shapes [lindex $groups $index] $x $y]] \
                    [list li1 $column $pin_half $pin_bottom $pin_top] $index]
            }
        }

        # Otherwise take the first free site column
        foreach column $columns {
            set pin [list li1 $name [expr {$column - $pin_half}] $pin_bottom [expr {$column + $pin_half}] $pin_top]
            lappend options [list [list $pin] [list li1 $column $pin_half $pin_bottom $pin_top] ""]
        }

        # Keep met1 clear around a via on the pin, so that the block router
        # can reach it; the keepout is never drawn
        set placed 0
        foreach option $options {
            lassign $option candidate terminal group
            set access [pin_access $name [lindex $candidate 0]]
            if {[fits $store [concat $candidate $access] $width]} {
                set store [store_add $store [concat $candidate $access]]
                set shapes [concat $shapes $candidate]
                lappend terminals $name $terminal
                lappend labels [list $name $direction [lrange [lindex $candidate 0] 2 end]]
                if {$group ne ""} {
                    lappend used_groups $group
                }
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "relatchgen: no site column is free for the pin of $name"
        }
    }
    return [dict create store $store shapes $shapes terminals $terminals labels $labels used_groups $used_groups]
}

# The met1 of a via at the pin's site column, as the block router's access
# to a pin: on the upper track between the rows, or on the track nearest it
# that the pin covers
proc ::relatchgen::pin_access {net pin} {
    variable li_half
    lassign $pin - - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set pitch [units $::template::track_pitch]
    set upper [expr {[units $::template::track_offset] + 5 * $pitch}]
    set y $upper
    set best ""
    for {set track [units $::template::track_offset]} {$track < [units $::template::cell_height]} {incr track $pitch} {
        set covered [expr {$track - $li_half >= $y1 && $track + $li_half <= $y2}]
        if {$covered && ($best eq "" || abs($track - $upper) < abs($best - $upper))} {
            set best $track
        }
    }
    if {$best ne ""} {
        set y $best
    }
    return [list [lindex [jumper_shapes $net $x $y h] 1]]
}

# Terminals of every net that the router must close
proc ::relatchgen::net_terminals {placement groups pins} {
    set terminals [dict create]
    set covered {}
    foreach {net terminal} [dict get $pins terminals] {
        dict lappend terminals $net $terminal
        lassign $terminal - x - low high
        lappend covered [list $net $x $low $high]
    }
    foreach contact [dict get $placement contacts] {
        set net [dict get $contact net]
        if {$net in {VGND VPWR}} {
            continue
        }
        set x [dict get $contact x]
        set inside 0
        foreach cover $covered {
            lassign $cover cover_net cover_x low high
            if {$cover_net eq $net && $cover_x == $x && [dict get $contact bottom] >= $low
                    && [dict get $contact top] <= $high} {
                set inside 1
            }
        }
        if {!$inside} {
            dict lappend terminals $net [list li1 $x $::relatchgen::li_half [dict get $contact bottom] [dict get $contact top]]
        }
    }
    set index 0
    foreach group $groups {
        set net [dict get $group net]
        if {$net in {VGND VPWR}} {
            error "relatchgen: net $net reaches a gate, which the router does not tie"
        }
        if {$index ni [dict get $pins used_groups]} {
            dict lappend terminals $net [list gate $group]
        }
        incr index
    }
    return $terminals
}

# Order the nets by the span of their terminals, shortest first
proc ::relatchgen::net_order {terminals} {
    set spans {}
    dict for {net list} $terminals {
        set xs {}
        set gates 0
        foreach terminal $list {
            if {[lindex $terminal 0] eq "li1"} {
                lappend xs [lindex $terminal 1]
            } else {
                incr gates
                foreach gate [dict get [lindex $terminal 1] gates] {
                    lappend xs [lindex $gate 0]
                }
            }
        }
        if {$gates > 0 && $gates == [llength $list]} {
            error "relatchgen: net $net cannot be routed: it reaches gates and nothing drives it"
        }
        if {[llength $list] < 2} {
            continue
        }
        lappend spans [list $net [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
    }
    set order {}
    foreach entry [lsort -integer -index 1 [lsort -index 0 $spans]] {
        lappend order [lindex $entry 0]
    }
    return $order
}

# Route every net, restarting with a net that failed moved to the front,
# first on trunks alone and then again with maze paths where no trunk fits.
# In the maze round a net that fails may rip up one net routed before it,
# the latest first, where it then routes and the other routes again after it.
proc ::relatchgen::route_nets {store terminals width} {
    variable route_restarts
    foreach maze {0 1} {
        set order [net_order $terminals]
        for {set attempt 0} {$attempt <= $route_restarts} {incr attempt} {
            set done [dict create]
            set trial $store
            set failed ""
            foreach net $order {
                lassign [route_net $trial $net [dict get $terminals $net] $width $maze] ok shapes
                if {!$ok && $maze} {
                    lassign [rip_up $store $done $terminals $net $width] ok done
                    if {$ok} {
                        set trial [store_add $store [concat {*}[dict values $done]]]
                        continue
                    }
                }
                if {!$ok} {
                    set failed $net
                    break
                }
                dict set done $net $shapes
                set trial [store_add $trial $shapes]
            }
            if {$failed eq ""} {
                return [list 1 [concat {*}[dict values $done]] ""]
            }
            set order [concat [list $failed] [lsearch -all -inline -not -exact $order $failed]]
        }
    }
    return [list 0 {} $failed]
}

# Route a net that failed after taking up one routed net, the latest
# first, and route that net again after it; return {1 routes} with the
# routes of every net by name, or {0 routes} unchanged where none works
proc ::relatchgen::rip_up {store done terminals net width} {
    foreach other [lreverse [dict keys $done]] {
        set without [dict remove $done $other]
        set trial [store_add $store [concat {*}[dict values $without]]]
        lassign [route_net $trial $net [dict get $terminals $net] $width 1] ok shapes
        if {!$ok} {
            continue
        }
        set trial [store_add $trial $shapes]
        lassign [route_net $trial $other [dict get $terminals $other] $width 1] ok other_shapes
        if {$ok} {
            dict set without $net $shapes
            dict set without $other $other_shapes
            return [list 1 $without]
        }
    }
    return [list 0 $done]
}

# Try one placement at each shift, narrowest first; return {1 plan}, or
# {0 message span} with the x span of the net that failed
proc ::relatchgen::try_placement {rows spread ports outputs} {
    set placement [place_rows $rows $spread]
    set result [list 0 "relatchgen: no shift of the rows was tried" {}]
    foreach shift [cell_shifts $placement $outputs] {
        lassign $shift width dx
        set shifted [shift_placement $placement $dx]
        set groups [gate_groups $shifted]
        set fixed [fixed_shapes $shifted $width]
        set store [store_add [dict create] $fixed]
        if {[catch {place_pins $store $shifted $groups $ports $width} pins]} {
            set result [list 0 $pins {}]
            continue
        }
        set terminals [net_terminals $shifted $groups $pins]
        lassign [route_nets [dict get $pins store] $terminals $width] ok routed net
        if {$ok} {
            return [list 1 [dict create width $width placement $shifted \
                shapes [concat [lmap shape $fixed {expr {[lindex $shape 6] eq "drawn" ? [continue] : $shape}}] \
                    [dict get $pins shapes] $routed] labels [dict get $pins labels]]]
        }
        set xs {}
        foreach terminal [dict get $terminals $net] {
            if {[lindex $terminal 0] eq "li1"} {
                lappend xs [expr {[lindex $terminal 1] - $dx}]
            } else {
                foreach gate [dict get [lindex $terminal 1] gates] {
                    lappend xs [expr {[lindex $gate 0] - $dx}]
                }
            }
        }
        set result [list 0 "relatchgen: net $net cannot be routed" \
            [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]]
    }
    return $result
}

# Plan a whole cell: placement, pins and routes in the narrowest cell that
# routes. Replay the spreads of a record whose rows are these, in one trial;
# otherwise spread apart only the gate columns under a net that fails, step
# by step, and then all of them evenly, keeping the narrower cell that routes.
proc ::relatchgen::plan_cell {rows ports {record {}}} {
    variable spread_step
    variable spread_count
    variable route_trials
    set trials 0
    set outputs [output_names $ports]

    # Replay a record of these rows
    if {[llength $record] > 0} {
        if {[dict get $record rows] ne $rows} {
            puts "relatchgen: the recorded rows differ from these, so the spreads are searched again"
        } else {
            lassign [try_placement $rows [dict get $record spreads] $ports $outputs] ok result
            if {$ok} {
                return [dict replace $result trials 1 rows $rows spreads [dict get $record spreads] replayed 1]
            }
            puts "relatchgen: the recorded spreads no longer route, so they are searched again: $result"
        }
    }
    set gaps [expr {[llength [dict get [place_rows $rows] xs]] - 1}]
    set best ""
    set failure ""

    # Spread the gaps under the failing net
    set spreads [expr {$gaps > 0 ? [lrepeat $gaps 0] : 0}]
    for {set attempt 0} {$attempt <= $spread_count} {incr attempt} {
        if {[incr trials] > $route_trials} {
            error "[expr {$failure eq "" ? "relatchgen: no trial is allowed" : $failure}] within $route_trials trials"
        }
        lassign [try_placement $rows $spreads $ports $outputs] ok result span
        if {$ok} {
            set best [dict replace $result spreads $spreads]
            break
        }
        set failure $result
        if {$gaps == 0 || [llength $span] == 0} {
            break
        }
        lassign $span low high
        set xs [dict get [place_rows $rows $spreads] xs]
        set grown 0
        for {set k 0} {$k < $gaps} {incr k} {
            if {[lindex $xs $k] < $high && [lindex $xs [expr {$k + 1}]] > $low} {
                lset spreads $k [expr {[lindex $spreads $k] + $spread_step}]
                set grown 1
            }
        }
        if {!$grown} {
            break
        }
    }

    # Spread every gap evenly, and keep it where it is narrower; no spread
    # at all was the first trial above
    for {set step 1} {$step <= $spread_count} {incr step} {
        set spread [expr {$step * $spread_step}]
        if {$best ne "" && [dict get $best width] <= [lindex [lsort -integer -index 0 \
                [cell_shifts [place_rows $rows $spread] $outputs]] 0 0]} {
            break
        }
        if {[incr trials] > $route_trials} {
            if {$best ne ""} {
                break
            }
            error "$failure within $route_trials trials"
        }
        lassign [try_placement $rows $spread $ports $outputs] ok result
        if {$ok} {
            if {$best eq "" || [dict get $result width] < [dict get $best width]} {
                set best [dict replace $result spreads $spread]
            }
            break
        }
        if {$best eq ""} {
            set failure $result
        }
    }
    if {$best eq ""} {
        error $failure
    }
    return [dict replace $best trials $trials rows $rows replayed 0]
}

# Read the record of a cell's solved spreads, magic/records/CELL.tcl, as a
# dict of its order, rows and spreads; an empty dict where there is none
proc ::relatchgen::read_record {name {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root magic records]
    }
    set path [file join $folder $name.tcl]
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*(#|$)}]
    set record [join $lines \n]
    if {[catch {dict size $record}] || [lsort [dict keys $record]] ne {order rows spreads}} {
        error "relatchgen: the record $path is garbled: it must hold order, rows and spreads"
    }
    foreach value [dict get $record spreads] {
        if {![string is integer -strict $value] || $value < 0} {
            error "relatchgen: the record $path has a spread '$value' that is not a whole count of units"
        }
    }
    return $record
}

# Write the record of a planned cell to FOLDER/records/CELL.tcl
proc ::relatchgen::write_record {name plan directory} {
    set order [expr {[dict exists $plan order] ? [dict get $plan order] : ""}]
    set lines [list "# Solved spreads of $name, written by the relatchgen build; make views copies it to magic/records" \
        [list order $order] [list spreads [dict get $plan spreads]] [list rows [dict get $plan rows]]]
    return [write_text [file join $directory records $name.tcl] "[join $lines \n]\n"]
}

# Width in internal units of a cell's rows with no spread, at the narrowest
# shift that puts every output on a site column: the floor of its columns
proc ::relatchgen::column_floor {rows ports} {
    return [lindex [cell_shifts [place_rows $rows] [output_names $ports]] 0 0]
}

# The names of the output ports of a list of {name direction} ports
proc ::relatchgen::output_names {ports} {
    set outputs {}
    foreach port $ports {
        if {[lindex $port 1] eq "output"} {
            lappend outputs [lindex $port 0]
        }
    }
    return $outputs
}

# Plan a cell in the first column order of its family that routes, given
# as a list of order names and rows; fail with every order's message where
# none routes
proc ::relatchgen::plan_orders {orders ports {record {}}} {
    set failures {}

    # Try the recorded order first, so that a replay is one trial
    if {[llength $record] > 0 && [dict exists $orders [dict get $record order]]} {
        set first [dict get $record order]
        set orders [dict merge [dict create $first [dict get $orders $first]] $orders]
    }
    foreach {order rows} $orders {
        set own [expr {[llength $record] > 0 && [dict get $record order] eq $order ? $record : {}}]
        if {[catch {plan_cell $rows $ports $own} plan]} {
            puts "relatchgen: order $order does not route: $plan"
            lappend failures "order $order: $plan"
            continue
        }
        return [dict replace $plan order $order]
    }
    if {[llength $failures] == 0} {
        error "relatchgen: the family offers no column order"
    }
    error "relatchgen: no column order routes: [join $failures {; }]"
}
