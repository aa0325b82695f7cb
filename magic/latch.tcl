# Latch family: D latch transparent while GATE is high

# Device sizes in um, {width length}, with their reasons
namespace eval ::relatchgen {
    variable latch_sizes [dict create \
        clock_n   [list $::template::unit_nmos $::template::length] \
        clock_p   [list $::template::unit_pmos $::template::length] \
        input_n   [list $::template::unit_nmos $::template::length] \
        input_p   [list $::template::unit_pmos $::template::length] \
        pass_n    [list $::template::unit_nmos $::template::length] \
        pass_p    [list $::template::unit_pmos $::template::length] \
        keeper_n  [list $::template::min_width $::template::keeper_length] \
        keeper_p  [list $::template::min_width $::template::keeper_length] \
        forward_n [list $::template::unit_nmos $::template::length] \
        forward_p [list $::template::unit_pmos $::template::length] \
        output_n  [list $::template::unit_nmos $::template::length] \
        output_p  [list $::template::unit_pmos $::template::length]]

    # Reasons for the sizes above:
    # - clock: the GATE inverter pair drives four gates of the transmission
    #   gate and the feedback, so unit fingers keep both phase edges near one
    #   inverter delay and the GATE pin at one unit input
    # - input: a unit D inverter in series with a unit pass device writes
    #   the node with a W/L of 2.2 (NMOS) or 4.3 (PMOS), against 1.2 for a
    #   feedback stack of two 0.42 x 0.18 um devices; the transient deck of
    #   the extracted cell checks the write at ss
    # - pass: unit NMOS and PMOS, so that either device alone writes the node
    #   near a rail, where the other one is weak
    # - keeper: the least width and the template's feedback length, so the
    #   feedback holds the node and is the weak side of every write
    # - forward: one unit inverter; it drives only the two feedback gates
    # - output: X unit fingers, the only stage that scales with the drive
}

# Rows of the latch of drive X. The devices of opposite type that share a
# clock phase sit on one uncut gate column: the pass NMOS with the feedback
# PMOS on GP, the feedback NMOS with the pass PMOS on GN. The D inverter
# shares a supply column with the feedback, and the forward inverter one
# with the output, to save diffusion breaks.
proc ::relatchgen::latch_rows {drive} {
    variable latch_sizes
    check_drive $drive
    foreach role [dict keys $latch_sizes] {
        set $role [dict get $latch_sizes $role]
    }

    # Clock phases, pass devices with the feedback, and the D inverter
    set n [list {diff GN} [list gate MN0 GATE {*}$clock_n] {diff VGND} [list gate MN1 GN {*}$clock_n] {diff GP} \
        {diff db} [list gate MN2 GP {*}$pass_n] {diff s} [list gate MN3 GN {*}$keeper_n] {diff nx open} \
        [list gate MN4 m {*}$keeper_n] {diff VGND} [list gate MN5 D {*}$input_n] {diff db}]
    set p [list {diff GN} [list gate MP0 GATE {*}$clock_p] {diff VPWR} [list gate MP1 GN {*}$clock_p] {diff GP} \
        {diff px} [list gate MP2 GP {*}$keeper_p] {diff s} [list gate MP3 GN {*}$pass_p] {diff db} \
        {diff px} [list gate MP4 m {*}$keeper_p] {diff VPWR} [list gate MP5 D {*}$input_p] {diff db}]

    # Forward inverter and the output inverter of X fingers, sharing a supply
    lappend n {diff m} [list gate MN6 s {*}$forward_n] {diff VGND}
    lappend p {diff m} [list gate MP6 s {*}$forward_p] {diff VPWR}
    for {set k 0} {$k < $drive} {incr k} {
        lappend n [list gate MNQ$k s {*}$output_n] [list diff [expr {$k % 2 == 0 ? "Q" : "VGND"}]]
        lappend p [list gate MPQ$k s {*}$output_p] [list diff [expr {$k % 2 == 0 ? "Q" : "VPWR"}]]
    }
    return [dict create N $n P $p]
}

# Plan a latch of drive X, replaying a record of its spreads where one is given
proc ::relatchgen::latch_plan {drive {record {}}} {
    return [plan_cell [latch_rows $drive] {{D input} {GATE input} {Q output}} $record]
}

# Draw a latch of drive X on the placer
proc ::relatchgen::latch {name drive} {
    set plan [latch_plan $drive [read_record $name]]
    return [draw_planned $name $plan {D GATE Q VGND VNB VPB VPWR} "output of $drive fingers"]
}
