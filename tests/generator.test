# Generator and CDL writer tests

set cases [file join [file dirname [file normalize [info script]]] cases]
set catalogue [relatchgen::read_catalogue]

# Finger counts
test fingers-1 "drive 1 has one gate and two contact columns in each row" -body {
    set placement [dict get [relatchgen::inverter_plan 1] placement]
    set sides [lmap contact [dict get $placement contacts] {dict get $contact side}]
    list [llength [dict get $placement xs]] [llength [lsearch -all $sides N]]
} -result {1 2}

test fingers-4 "drive 4 has four gates and five contact columns in each row, in five sites" -body {
    set plan [relatchgen::inverter_plan 4]
    set sides [lmap contact [dict get $plan placement contacts] {dict get $contact side}]
    list [llength [dict get $plan placement xs]] [llength [lsearch -all $sides N]] \
        [llength [lsearch -all $sides P]] [expr {[dict get $plan width] / 92}]
} -result {4 5 5 5}

test fingers-cdl "the CDL of drive 1 and drive 4 has one unit finger per drive on each side" -body {
    set counts {}
    foreach drive {1 4} {
        set entry [dict replace [dict get $catalogue rlg12t__inv_4] drive $drive]
        set devices [relatchgen::cdl_devices $entry]
        set n [llength [lsearch -all -index 5 $devices $::template::nmos_model]]
        set p [llength [lsearch -all -index 5 $devices $::template::pmos_model]]
        lappend counts $n $p
    }
    set counts
} -result {1 1 4 4}

test input-clear "every drive from 1 to 8 keeps li1 of other nets a li1 space from pin A" -body {
    set bad {}
    foreach drive {1 2 3 4 5 6 7 8} {
        foreach near [crowded_inputs [relatchgen::inverter_plan $drive]] {
            lappend bad "$drive: $near"
        }
    }
    set bad
} -result {}

test output-columns "every drive from 1 to 8 labels Y on a drain strap at a site column" -body {
    set bad {}
    foreach drive {1 2 3 4 5 6 7 8} {
        set plan [relatchgen::inverter_plan $drive]
        set columns [relatchgen::site_columns [dict get $plan width]]
        set drains [relatchgen::drain_columns [dict get $plan placement] Y]
        set found 0
        foreach label [dict get $plan labels] {
            lassign $label name - rect
            if {$name eq "Y"} {
                set x [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}]
                if {$x ni $columns || $x ni $drains} {
                    lappend bad "$drive: $x"
                }
                incr found
            }
        }
        if {$found != 1} {
            lappend bad "$drive: $found Y labels"
        }
    }
    set bad
} -result {}

# Signal pins over track crossings
test pins-inverter "the A and Y pins of every drive from 1 to 8 pass the track check" -body {
    foreach drive {1 2 3 4 5 6 7 8} {
        foreach label [dict get [relatchgen::inverter_plan $drive] labels] {
            lassign $label name - rect
            relatchgen::check_pin $name {*}$rect
        }
    }
} -result {}

test pin-spare-edge "a pin reaching exactly 0.04 um past the via at y = 1.87 um is accepted" -body {
    relatchgen::check_pin A 113 349 163 399
} -result {}

test pin-spare-short "a pin one grid step short of the spare above the via is refused" -body {
    relatchgen::check_pin A 113 349 163 398
} -returnCodes error -result {relatchgen: pin A covers no track crossing with 0.04 um to spare in orientation N}

test pin-narrow "a pin 0.245 um wide, one grid step short of the spare, is refused" -body {
    relatchgen::check_pin A 114 349 163 399
} -returnCodes error -result {relatchgen: pin A covers no site column with 0.04 um to spare}

test pin-off-column "a pin between two site columns is refused" -body {
    relatchgen::check_pin A 159 349 209 399
} -returnCodes error -result {relatchgen: pin A covers no site column with 0.04 um to spare}

test pin-flipped "a pin on a track only in the unflipped row is refused for the flipped row" -setup {
    set saved $::template::cell_height
    set ::template::cell_height 4.25
} -body {
    relatchgen::check_pin A 113 349 163 399
} -cleanup {
    set ::template::cell_height $saved
} -returnCodes error -result {relatchgen: pin A covers no track crossing with 0.04 um to spare in orientation FS}

test pin-garbled "a garbled pin rectangle is refused" -body {
    relatchgen::check_pin A 113 349 wide 399
} -returnCodes error -result {relatchgen: pin A has a garbled rectangle {113 349 wide 399}}

# Drive refusals
test drive-zero "drive 0 is refused" -body {
    relatchgen::inverter_plan 0
} -returnCodes error -result {relatchgen: drive '0' is not a whole number of at least 1}

test drive-fraction "drive 2.5 is refused" -body {
    relatchgen::inverter_plan 2.5
} -returnCodes error -result {relatchgen: drive '2.5' is not a whole number of at least 1}

test drive-missing "a missing drive is refused" -body {
    relatchgen::inverter_plan ""
} -returnCodes error -result {relatchgen: drive '' is not a whole number of at least 1}

test drive-one "drive 1 is accepted" -body {
    relatchgen::check_drive 1
} -result 1

# Device width (design review DR1)
test width-041 "a 0.41 um device is refused" -body {
    relatchgen::check_device MN0 0.41 0.15
} -returnCodes error -result {relatchgen: device MN0 is 0.41 um wide, narrower than 0.42 um}

test width-0415 "a 0.415 um device, one grid step short, is refused" -body {
    relatchgen::check_device MN0 0.415 0.18
} -returnCodes error -result {relatchgen: device MN0 is 0.415 um wide, narrower than 0.42 um}

test width-042 "a 0.42 um device is accepted" -body {
    relatchgen::check_device MN0 0.42 0.18
} -result {}

test width-garbled "a garbled width is refused" -body {
    relatchgen::check_device MN0 wide 0.15
} -returnCodes error -result {relatchgen: device MN0 has a garbled size w=wide l=0.15}

test length-other "a length that is neither 0.15 nor 0.18 um is refused" -body {
    relatchgen::check_device MN0 0.65 0.50
} -returnCodes error -result {relatchgen: device MN0 has length 0.50 um, not 0.15 or 0.18}

test length-near "a length one grid step past the feedback length is refused" -body {
    relatchgen::check_device MN0 0.65 0.185
} -returnCodes error -result {relatchgen: device MN0 has length 0.185 um, not 0.15 or 0.18}

test width-cdl "the CDL writer refuses a unit finger narrower than 0.42 um" -setup {
    set saved $::template::unit_nmos
    set ::template::unit_nmos 0.41
} -body {
    relatchgen::cdl_devices [dict get $catalogue rlg12t__inv_4]
} -cleanup {
    set ::template::unit_nmos $saved
} -returnCodes error -result {relatchgen: device MN0 is 0.41 um wide, narrower than 0.42 um}

# CDL of inv_4 against the expectation in tests/cases
test cdl-inv4 "the CDL of inv_4 equals the written expectation" -body {
    set channel [open [file join $cases rlg12t__inv_4.cdl]]
    set expected [read $channel]
    close $channel
    expr {[relatchgen::cdl_text rlg12t__inv_4 [dict get $catalogue rlg12t__inv_4]] eq $expected}
} -result 1

test cdl-dlxtp1 "the CDL of dlxtp_1 equals the written expectation" -body {
    set channel [open [file join $cases rlg12t__dlxtp_1.cdl]]
    set expected [read $channel]
    close $channel
    expr {[relatchgen::cdl_text rlg12t__dlxtp_1 [dict get $catalogue rlg12t__dlxtp_1]] eq $expected}
} -result 1

test cdl-latch-drive "the latch of drive 2 has two output fingers on each side and the same fixed stages" -body {
    set devices [relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlxtp_1] drive 2]]
    list [llength $devices] [llength [lsearch -all -index 1 $devices Q]] \
        [llength [lsearch -all -index 7 $devices $::template::keeper_length]]
} -result {18 4 4}

# CDL of the clock gate
test cdl-dlclkp1 "the CDL of dlclkp_1 equals the written expectation" -body {
    set channel [open [file join $cases rlg12t__dlclkp_1.cdl]]
    set expected [read $channel]
    close $channel
    expr {[relatchgen::cdl_text rlg12t__dlclkp_1 [dict get $catalogue rlg12t__dlclkp_1]] eq $expected}
} -result 1

test cdl-clkgate-fingers "CKN, the NAND2's CLK input and enable NMOS and the output NMOS have X fingers, the output PMOS 2X, CKP and the enable PMOS one" -body {
    set counts {}
    foreach drive {1 2 4} {
        set devices [relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlclkp_1] drive $drive]]
        set names [lmap device $devices {lindex $device 0}]
        set row {}
        foreach prefix {MNC MPC MNCP MNA MNB MPA MPB MNO MPO} {
            lappend row [llength [lsearch -all -regexp $names "^$prefix\\d*\$"]]
        }
        lappend counts $row
    }
    set counts
} -result {{1 1 1 1 1 1 1 1 2} {2 2 1 2 2 2 1 2 4} {4 4 1 4 4 4 1 4 8}}

test cdl-clkgate-enable "the enable inverter has one unit finger and the NAND2 one enable PMOS of the least width at every X" -body {
    set found {}
    foreach drive {1 2 4} {
        set devices [relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlclkp_1] drive $drive]]
        set row {}
        foreach {drain gate model} [list en s $::template::nmos_model en s $::template::pmos_model \
                                        nb en $::template::pmos_model] {
            set sizes {}
            foreach device $devices {
                lassign $device - device_drain device_gate - - device_model width
                if {$device_drain eq $drain && $device_gate eq $gate && $device_model eq $model} {
                    lappend sizes [format %.2f $width]
                }
            }
            lappend row $sizes
        }
        lappend found $row
    }
    set found
} -result {{0.65 1.30 0.42} {0.65 1.30 0.42} {0.65 1.30 0.42}}

test cdl-clkgate-clock-pin "the CLK pin drives only CKN and the NAND2, four unit gates per X" -body {
    set found {}
    foreach drive {1 4} {
        set devices [relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlclkp_1] drive $drive]]
        set on_clock [lsearch -all -inline -index 2 $devices CLK]
        set roles [lsort -unique [lmap device $on_clock {regsub {\d+$} [lindex $device 0] ""}]]
        lappend found [llength $on_clock] $roles
    }
    set found
} -result {4 {MNA MNC MPA MPC} 16 {MNA MNC MPA MPC}}

test cdl-clkgate-latch-fixed "the enable latch and CKP are the same devices at X = 1 and X = 4" -body {
    set latches {}
    foreach drive {1 4} {
        set devices [relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlclkp_1] drive $drive]]
        lappend latches [lsearch -all -inline -regexp -index 0 $devices {^M[NP]((CP|G|T|F)\d+|K[01])$}]
    }
    list [llength [lindex $latches 0]] [expr {[lindex $latches 0] eq [lindex $latches 1]}]
} -result {14 1}

test cdl-clkgate-gate-inverter "the GATE inverter has two unit fingers at every X" -body {
    set found {}
    foreach drive {1 2 4} {
        set devices [relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlclkp_1] drive $drive]]
        lappend found [llength [lsearch -all -index 2 $devices GATE]]
    }
    set found
} -result {4 4 4}

test cdl-clkgate-tiles "every clock-gate device of drive 1 to 4 has a finger tile" -body {
    set missing {}
    foreach drive {1 2 3 4} {
        foreach device [relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlclkp_1] drive $drive]] {
            lassign $device name - - - - model width length
            set side [expr {$model eq $::template::nmos_model ? "N" : "P"}]
            if {[catch {relatchgen::finger_tile $side $name $width $length} message]} {
                lappend missing $message
            }
        }
    }
    set missing
} -result {}

test cdl-clkgate-stage "the clock gate refuses a stage it does not have" -body {
    relatchgen::clkgate_fingers keeper 1
} -returnCodes error -result {relatchgen: the clock gate has no stage 'keeper'}

test cdl-clkgate-drive "the clock gate refuses a drive of 0" -body {
    relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlclkp_1] drive 0]
} -returnCodes error -result {relatchgen: drive '0' is not a whole number of at least 1}

test cdl-tap "the tap has VGND and VPWR and no device" -body {
    relatchgen::cdl_text rlg12t__tap_1 [dict get $catalogue rlg12t__tap_1]
} -result "* rlg12t__tap_1, written by the relatchgen CDL writer from cells.yaml\n.SUBCKT rlg12t__tap_1 VGND VPWR\n.ENDS rlg12t__tap_1\n"

# Catalogue refusals
test catalogue-words "a drive written as a word is refused with the cell's name" -body {
    relatchgen::read_catalogue [file join $cases drive_words.yaml]
} -returnCodes error -result {relatchgen: drive 'four' of rlg12t__inv_4 is not a whole number of at least 1}

test catalogue-family "an entry without a family is refused" -body {
    relatchgen::read_catalogue [file join $cases no_family.yaml]
} -returnCodes error -result {relatchgen: catalogue entry rlg12t__inv_4 has no family}

test catalogue-unknown-family "an unknown family is refused" -body {
    relatchgen::read_catalogue [file join $cases unknown_family.yaml]
} -returnCodes error -result {relatchgen: catalogue entry rlg12t__inv_4 has unknown family nand}

test catalogue-function "an output without a function is refused" -body {
    relatchgen::read_catalogue [file join $cases no_function.yaml]
} -returnCodes error -result {relatchgen: catalogue entry rlg12t__inv_4 has no function for output Y}

test catalogue-scalar "an entry that is a bare word is refused" -body {
    relatchgen::read_catalogue [file join $cases scalar_entry.yaml]
} -returnCodes error -result {relatchgen: catalogue entry rlg12t__inv_4 is not a mapping}

test catalogue-cut "a catalogue cut off inside a mapping is refused" -body {
    catch {relatchgen::read_catalogue [file join $cases not_yaml.yaml]} message
    string match "relatchgen: catalogue*" $message
} -result 1

test catalogue-missing "a missing catalogue is refused" -body {
    relatchgen::read_catalogue [file join $cases no_such_catalogue.yaml]
} -returnCodes error -match glob -result {relatchgen: catalogue *no_such_catalogue.yaml cannot be read}

test catalogue-eleven "the catalogue lists the eleven release cells" -body {
    llength [dict keys $catalogue]
} -result 11

# Cell refusals, before any drawing
test cell-unknown "an unknown cell is refused" -body {
    relatchgen::build rlg12t__nokit_1 [file join [pwd] unused]
} -returnCodes error -result {relatchgen: unknown cell rlg12t__nokit_1}

test cell-not-drawn "a catalogue cell whose family is not drawn yet is refused" -body {
    relatchgen::build rlg12t__buf_2 [file join [pwd] unused]
} -returnCodes error -result {relatchgen: rlg12t__buf_2 is in the catalogue but its family is not drawn yet}

test magic-unknown "Magic stops with a message and a failing code for an unknown cell" -body {
    set script [file join $::relatchgen::root magic make_cell.tcl]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(RELATCHGEN_CELL) rlg12t__nokit_1
    set ::env(RELATCHGEN_OUT) [file join $::relatchgen::root build unused]
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]
    list $code [regexp {relatchgen: FAILED: relatchgen: unknown cell rlg12t__nokit_1} $output]
} -result {1 1}

# Clock-gate rows in every column order: their positions and devices
test rows-clkgate-positions "the single orders have 5X + 8 positions and the paired orders 4X + 9 at X = 1, 2 and 4" -body {
    set found {}
    foreach drive {1 2 4} {
        foreach order [relatchgen::clkgate_orders $drive] {
            set placement [relatchgen::place_rows [relatchgen::clkgate_rows $drive $order]]
            lappend found $order $drive [llength [dict get $placement xs]]
        }
    }
    set counts {}
    foreach {order drive positions} $found {
        set expected [expr {[string match paired_* $order] ? 4 * $drive + 9 : 5 * $drive + 8}]
        if {$positions != $expected} {
            lappend counts "$order at X = $drive: $positions"
        }
    }
    list [llength $found] $counts
} -result {36 {}}

test rows-clkgate-devices "every order's rows hold the CDL's devices, each on its gate net at its size, and no other" -body {
    set wrong {}
    foreach drive {1 2 4} {
        set cdl [lsort [lmap device [relatchgen::cdl_devices [dict replace [dict get $catalogue rlg12t__dlclkp_1] drive $drive]] {
            lassign $device name - gate - - - width length
            list $name $gate [format %.2f $width] [format %.2f $length]
        }]]
        foreach order [relatchgen::clkgate_orders $drive] {
            set rows [relatchgen::clkgate_rows $drive $order]
            set drawn {}
            foreach item [concat [dict get $rows N] [dict get $rows P]] {
                if {[lindex $item 0] eq "gate"} {
                    lassign $item - name gate width length
                    lappend drawn [list $name $gate [format %.2f $width] [format %.2f $length]]
                }
            }
            if {[lsort $drawn] ne $cdl} {
                lappend wrong "$order at X = $drive"
            }
        }
    }
    set wrong
} -result {}

test rows-clkgate-floor "the paired rows of dlclkp_4 have a column floor of 31 sites against the budget of 33, the single rows 35" -body {
    set site [relatchgen::units $::template::site_width]
    set ports {{CLK input} {GATE input} {GCLK output}}
    lmap order {paired_phases_first paired_clock_beside_nand clock_beside_nand phases_first} {
        expr {[relatchgen::column_floor [relatchgen::clkgate_rows 4 $order] $ports] / $site}
    }
} -result {31 31 35 35}

test rows-clkgate-order "the clock gate refuses a column order it does not have" -body {
    relatchgen::clkgate_rows 4 paired_nowhere
} -returnCodes error -result {relatchgen: the clock gate has no column order 'paired_nowhere'}
