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
