# Clock gate family: GCLK = CLK & GATE latched while CLK is low

# Device sizes in um, {width length}, with their reasons
namespace eval ::relatchgen {
    variable clkgate_sizes [dict create \
        phase_n    [list $::template::unit_nmos $::template::length] \
        phase_p    [list $::template::unit_pmos $::template::length] \
        second_n   [list $::template::unit_nmos $::template::length] \
        second_p   [list $::template::unit_pmos $::template::length] \
        input_n    [list $::template::unit_nmos $::template::length] \
        input_p    [list $::template::unit_pmos $::template::length] \
        pass_n     [list $::template::unit_nmos $::template::length] \
        pass_p     [list $::template::unit_pmos $::template::length] \
        forward_n  [list $::template::unit_nmos $::template::length] \
        forward_p  [list $::template::unit_pmos $::template::length] \
        keeper_n   [list $::template::min_width $::template::keeper_length] \
        keeper_p   [list $::template::min_width $::template::keeper_length] \
        enable_n   [list $::template::unit_nmos $::template::length] \
        enable_p   [list $::template::unit_pmos $::template::length] \
        nand_n     [list $::template::unit_nmos $::template::length] \
        nand_p     [list $::template::unit_pmos $::template::length] \
        hold_p     [list $::template::min_width $::template::length] \
        output_n   [list $::template::min_width $::template::length] \
        output_p   [list $::template::unit_pmos $::template::length]]

    # Reasons for the sizes above:
    # - phase: CKN is the only latch stage on the CLK pin, so it takes X unit
    #   fingers and the pin load grows with X; CKP (second) is one unit
    #   inverter at every X, since it drives the same four latch gates at
    #   every X and each scaled stage costs X gate columns
    # - input, pass, forward and keeper: the enable latch of dlxtp_1, one
    #   circuit at every X, so its regeneration and its spread do not move
    #   with the drive
    # - input fingers: the GATE inverter has two unit fingers. It was the
    #   only stage with a share of the variance of every setup and hold at
    #   the least CLK slew in the enable latch spread study, and two fingers
    #   halve its variance and shorten every setup by 16 to 42 ps at no
    #   cost on CLK; doubling the NMOS of CKN, which sets the spread at the
    #   greatest CLK slew, added 21% to C(CLK) and four gate columns at X = 4
    # - enable: a separate inverter from the storage node drives the NAND2's
    #   enable input, so that the forward inverter loads the latch alone; it
    #   has one unit finger at every X, because a second finger at X = 4
    #   loads the storage node inside the latch loop: with two, a review's
    #   probe measured the latch's regeneration time constant 17% longer at
    #   tt and 21% longer at ss than at X = 1, and with one 0.3% shorter at tt
    # - nand: X unit fingers per input, CLK next to the output so that the
    #   late input switches the shorter path
    # - hold: the NAND2 has one enable PMOS of the least width at every X; it
    #   only holds the NAND2 output high while GCLK is gated, since the enable
    #   moves only while CLK is low and the CLK PMOS then pulls the output up.
    #   The least width shortened the full-pulse setup of X = 1 from 115 to
    #   104 ps in a schematic probe at tt, and one finger instead of four at
    #   X = 4 shortened the rising setup at the least load from 106.6 to
    #   98.1 ps at tt (0.5 fF a net) and saved three PMOS columns
    # - output: X NMOS fingers of the least width and 2X unit PMOS fingers,
    #   so that GCLK rises no later than it falls over the whole load and
    #   CLK slew range at all five corners; a PMOS finger cannot be much
    #   wider than 1.30 um inside the n-well, so the rise gains by fingers
}

# Fingers of one clock-gate stage at drive X; a stage named with _n or _p
# is one side of an inverter, hold is the NAND2's enable PMOS, and the
# keeper has one finger always
proc ::relatchgen::clkgate_fingers {stage drive} {
    check_drive $drive
    switch -- $stage {
        phase_n - phase_p - nand - output_n {
            return $drive
        }
        output_p {
            return [expr {2 * $drive}]
        }
        input {
            return 2
        }
        second - pass - forward - enable - hold {
            return 1
        }
        default {
            error "relatchgen: the clock gate has no stage '$stage'"
        }
    }
}

# Rows of the clock gate of drive X in one of four column orders. All put
# CKP's gate column on ckn beside the latch's ckn column, take the latch of
# dlxtp_1 with its phases on ckn and ckp (the pass NMOS with the feedback
# PMOS on ckn, the feedback NMOS with the pass PMOS on ckp), let the GATE
# inverter share the feedback's supply column and the forward and enable
# inverters share one, and stand each NAND2 finger beside its output
# fingers, so that the wire of nb grows with X. The order clock_beside_nand
# puts CKN between CKP and the NAND2, so that every CLK gate is in one run
# of columns; phases_first starts the cell with CKN and CKP and ends the
# latch with the enable inverter beside the NAND2. In these two every
# enable NMOS but the first faces an empty position or the one enable
# PMOS, and every extra output PMOS an empty position: 5X + 8 positions.
# The orders paired_clock_beside_nand and paired_phases_first take the same
# latch and put the enable PMOS over an empty position, then the NAND2
# fingers in mirrored pairs, each enable NMOS cut under an extra output
# PMOS: 4X + 9 positions. Their output has no drain column, so its pin
# is a P contact.
proc ::relatchgen::clkgate_rows {drive {order clock_beside_nand}} {
    variable clkgate_sizes
    check_drive $drive
    foreach role [dict keys $clkgate_sizes] {
        set $role [dict get $clkgate_sizes $role]
    }
    set phases [clkgate_fingers phase_n $drive]
    set paired [string match paired_* $order]
    switch -- [expr {$paired ? [string range $order 7 end] : $order}] {
        clock_beside_nand {
            # Forward and enable inverters, the GATE inverter on the
            # feedback's supply, the latch from its feedback to its ckn column
            set n [list {diff m} [list gate MNF0 s {*}$forward_n] {diff VGND} [list gate MNE0 s {*}$enable_n] {diff en}]
            set p [list {diff m} [list gate MPF0 s {*}$forward_p] {diff VPWR} [list gate MPE0 s {*}$enable_p] {diff en}]
            lappend n {diff VGND} [list gate MNG0 GATE {*}$input_n] {diff gn} [list gate MNG1 GATE {*}$input_n] {diff VGND}
            lappend p {diff VPWR} [list gate MPG0 GATE {*}$input_p] {diff gn} [list gate MPG1 GATE {*}$input_p] {diff VPWR}
            lappend n [list gate MNK0 m {*}$keeper_n] {diff nx open} [list gate MNK1 ckp {*}$keeper_n] {diff s} \
                [list gate MNT0 ckn {*}$pass_n] {diff gn}
            lappend p [list gate MPK0 m {*}$keeper_p] {diff px} {diff gn} [list gate MPT0 ckp {*}$pass_p] {diff s} \
                [list gate MPK1 ckn {*}$keeper_p] {diff px}

            # CKP, then CKN of X fingers from the supply it shares with CKP
            lappend n {diff ckp} [list gate MNCP0 ckn {*}$second_n] {diff VGND}
            lappend p {diff ckp} [list gate MPCP0 ckn {*}$second_p] {diff VPWR}
            for {set k 0} {$k < $phases} {incr k} {
                lappend n [list gate MNC$k CLK {*}$phase_n] [list diff [expr {$k % 2 ? "VGND" : "ckn"}]]
                lappend p [list gate MPC$k CLK {*}$phase_p] [list diff [expr {$k % 2 ? "VPWR" : "ckn"}]]
            }
            if {!$paired} {
                lappend n {diff nb}
                if {$phases % 2} {
                    lappend p {diff VPWR}
                }
            }
        }
        phases_first {
            # CKN of X fingers ending on the supply that CKP shares, then CKP
            set n [list [list diff [expr {$phases % 2 ? "ckn" : "VGND"}]]]
            set p [list [list diff [expr {$phases % 2 ? "ckn" : "VPWR"}]]]
            for {set k 0} {$k < $phases} {incr k} {
                lappend n [list gate MNC$k CLK {*}$phase_n] \
                    [list diff [expr {[lindex $n end 1] eq "VGND" ? "ckn" : "VGND"}]]
                lappend p [list gate MPC$k CLK {*}$phase_p] \
                    [list diff [expr {[lindex $p end 1] eq "VPWR" ? "ckn" : "VPWR"}]]
            }
            lappend n [list gate MNCP0 ckn {*}$second_n] {diff ckp}
            lappend p [list gate MPCP0 ckn {*}$second_p] {diff ckp}

            # The latch from its ckn column to its feedback, the GATE
            # inverter, then the forward and enable inverters
            lappend n {diff gn} [list gate MNT0 ckn {*}$pass_n] {diff s} [list gate MNK1 ckp {*}$keeper_n] \
                {diff nx open} [list gate MNK0 m {*}$keeper_n] {diff VGND}
            lappend p {diff px} [list gate MPK1 ckn {*}$keeper_p] {diff s} [list gate MPT0 ckp {*}$pass_p] \
                {diff gn} {diff px} [list gate MPK0 m {*}$keeper_p] {diff VPWR}
            lappend n [list gate MNG0 GATE {*}$input_n] {diff gn} [list gate MNG1 GATE {*}$input_n] {diff VGND}
            lappend p [list gate MPG0 GATE {*}$input_p] {diff gn} [list gate MPG1 GATE {*}$input_p] {diff VPWR}
            lappend n [list gate MNF0 s {*}$forward_n] {diff m} {diff en} [list gate MNE0 s {*}$enable_n] \
                {diff VGND}
            if {!$paired} {
                lappend n {diff nb}
            }
            lappend p [list gate MPF0 s {*}$forward_p] {diff m} {diff en} [list gate MPE0 s {*}$enable_p] \
                {diff VPWR}
        }
        default {
            error "relatchgen: the clock gate has no column order '$order'"
        }
    }

    if {$paired} {
        set fingers [clkgate_fingers nand $drive]
        if {$phases % 2 && [lindex $p end 1] ne "VPWR"} {
            lappend p {diff VPWR}
        }

        # The enable PMOS over an empty position, from the supply that the
        # latch part ends on
        lappend n {none} {diff nb}
        lappend p [list gate MPB0 en {*}$hold_p] {diff nb}

        # The NAND2 fingers in mirrored pairs: each enable NMOS cut under an
        # extra output PMOS, the output NMOS of a pair on one GCLK column, a
        # last odd finger alone
        for {set k 0} {$k < $fingers} {incr k 2} {
            set a $k
            lappend n [list gate MNA$a CLK {*}$nand_n] [list diff na$a open] [list gate MNB$a en {*}$nand_n cut] \
                {diff VGND} [list gate MNO$a nb {*}$output_n] {diff GCLK}
            lappend p [list gate MPA$a CLK {*}$nand_p] {diff VPWR} [list gate MPO[expr {2 * $a}] nb {*}$output_p cut] \
                {diff GCLK} [list gate MPO[expr {2 * $a + 1}] nb {*}$output_p] {diff VPWR}
            if {$k + 1 < $fingers} {
                set b [expr {$k + 1}]
                lappend n [list gate MNO$b nb {*}$output_n] {diff VGND} [list gate MNB$b en {*}$nand_n cut] \
                    [list diff na$b open] [list gate MNA$b CLK {*}$nand_n] {diff nb}
                lappend p [list gate MPO[expr {2 * $b}] nb {*}$output_p] {diff GCLK} \
                    [list gate MPO[expr {2 * $b + 1}] nb {*}$output_p cut] {diff VPWR} \
                    [list gate MPA$b CLK {*}$nand_p] {diff nb}
            }
        }
        return [dict create N $n P $p]
    }

    # NAND2 fingers, each with its enable NMOS and its output fingers
    for {set k 0} {$k < [clkgate_fingers nand $drive]} {incr k} {
        if {$k > 0} {
            lappend n {diff nb}
        }
        lappend n [list gate MNA$k CLK {*}$nand_n] [list diff na$k open] [list gate MNB$k en {*}$nand_n] \
            {diff VGND} [list gate MNO$k nb {*}$output_n] {diff GCLK} {none}
        lappend p [list gate MPA$k CLK {*}$nand_p] {diff nb}
        if {$k == 0} {
            lappend p [list gate MPB0 en {*}$hold_p] {diff VPWR}
        } else {
            lappend p {none} {diff VPWR}
        }
        lappend p [list gate MPO[expr {2 * $k}] nb {*}$output_p] {diff GCLK} \
            [list gate MPO[expr {2 * $k + 1}] nb {*}$output_p] {diff VPWR}
    }
    return [dict create N $n P $p]
}

# The column orders that the clock gate of drive X offers, in the order
# tried: the paired orders first from X = 2, where pairing the enable NMOS
# with extra output PMOS saves X - 1 positions, and last at X = 1, where
# both kinds have 13 positions
proc ::relatchgen::clkgate_orders {drive} {
    set single {clock_beside_nand phases_first}
    set paired {paired_phases_first paired_clock_beside_nand}
    return [expr {$drive >= 2 ? [concat $paired $single] : [concat $single $paired]}]
}

# Plan a clock gate of drive X in the first order that routes, replaying
# a record of its spreads where one is given
proc ::relatchgen::clkgate_plan {drive {record {}}} {
    set orders {}
    foreach order [clkgate_orders $drive] {
        lappend orders $order [clkgate_rows $drive $order]
    }
    return [plan_orders $orders {{CLK input} {GATE input} {GCLK output}} $record]
}

# Draw a clock gate of drive X on the placer
proc ::relatchgen::clkgate {name drive} {
    set plan [clkgate_plan $drive [read_record $name]]
    return [draw_planned $name $plan {CLK GATE GCLK VGND VNB VPB VPWR} "drive $drive, order [dict get $plan order]"]
}
