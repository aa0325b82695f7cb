# CDL writer: schematics from the catalogue and the family topology

# Append the fingers of one clock-gate stage device, named name0, name1 and on
proc ::relatchgen::add_fingers {list_name stage drive name drain gate source bulk model size} {
    upvar 1 $list_name devices
    for {set k 0} {$k < [clkgate_fingers $stage $drive]} {incr k} {
        lappend devices [list $name$k $drain $gate $source $bulk $model {*}$size]
    }
}

# List the devices of a cell as {name drain gate source bulk model width length}
proc ::relatchgen::cdl_devices {entry} {
    set family [dict get $entry family]
    set drive [check_drive [dict get $entry drive]]
    set nmos $::template::nmos_model
    set pmos $::template::pmos_model
    set length $::template::length
    set devices {}
    switch -- $family {
        inverter {
            set in [lindex [dict get $entry inputs] 0]
            set out [lindex [dict get $entry outputs] 0]
            for {set k 0} {$k < $drive} {incr k} {
                lappend devices [list MN$k $out $in VGND VNB $nmos $::template::unit_nmos $length]
            }
            for {set k 0} {$k < $drive} {incr k} {
                lappend devices [list MP$k $out $in VPWR VPB $pmos $::template::unit_pmos $length]
            }
        }
        latch {
            set d [lindex [dict get $entry inputs] 0]
            set gate [lindex [dict get $entry inputs] 1]
            set q [lindex [dict get $entry outputs] 0]
            set unit_n $::template::unit_nmos
            set unit_p $::template::unit_pmos
            set keeper $::template::keeper_length
            set narrow $::template::min_width

            # Clock phases, D inverter and pass gate into the storage node
            lappend devices [list MNC0 GN $gate VGND VNB $nmos $unit_n $length]
            lappend devices [list MPC0 GN $gate VPWR VPB $pmos $unit_p $length]
            lappend devices [list MNC1 GP GN VGND VNB $nmos $unit_n $length]
            lappend devices [list MPC1 GP GN VPWR VPB $pmos $unit_p $length]
            lappend devices [list MND db $d VGND VNB $nmos $unit_n $length]
            lappend devices [list MPD db $d VPWR VPB $pmos $unit_p $length]
            lappend devices [list MNT s GP db VNB $nmos $unit_n $length]
            lappend devices [list MPT s GN db VPB $pmos $unit_p $length]

            # Forward inverter and the clocked feedback, open while GATE is low
            lappend devices [list MNF m s VGND VNB $nmos $unit_n $length]
            lappend devices [list MPF m s VPWR VPB $pmos $unit_p $length]
            lappend devices [list MNK1 s GN nx VNB $nmos $narrow $keeper]
            lappend devices [list MNK0 nx m VGND VNB $nmos $narrow $keeper]
            lappend devices [list MPK1 s GP px VPB $pmos $narrow $keeper]
            lappend devices [list MPK0 px m VPWR VPB $pmos $narrow $keeper]

            # Output inverter of X unit fingers
            for {set k 0} {$k < $drive} {incr k} {
                lappend devices [list MNQ$k $q s VGND VNB $nmos $unit_n $length]
            }
            for {set k 0} {$k < $drive} {incr k} {
                lappend devices [list MPQ$k $q s VPWR VPB $pmos $unit_p $length]
            }
        }
        clkgate {
            set clk [lindex [dict get $entry inputs] 0]
            set gate [lindex [dict get $entry inputs] 1]
            set gclk [lindex [dict get $entry outputs] 0]
            variable clkgate_sizes
            foreach role [dict keys $clkgate_sizes] {
                set $role [dict get $clkgate_sizes $role]
            }

            # Clock phases: CKN of X fingers on the pin, then CKP
            add_fingers devices phase_n $drive MNC ckn $clk VGND VNB $nmos $phase_n
            add_fingers devices phase_p $drive MPC ckn $clk VPWR VPB $pmos $phase_p
            add_fingers devices second $drive MNCP ckp ckn VGND VNB $nmos $second_n
            add_fingers devices second $drive MPCP ckp ckn VPWR VPB $pmos $second_p

            # Enable latch, open while CLK is low: GATE inverter, pass gate,
            # forward inverter and the clocked feedback, on while CLK is high
            add_fingers devices input $drive MNG gn $gate VGND VNB $nmos $input_n
            add_fingers devices input $drive MPG gn $gate VPWR VPB $pmos $input_p
            add_fingers devices pass $drive MNT s ckn gn VNB $nmos $pass_n
            add_fingers devices pass $drive MPT s ckp gn VPB $pmos $pass_p
            add_fingers devices forward $drive MNF m s VGND VNB $nmos $forward_n
            add_fingers devices forward $drive MPF m s VPWR VPB $pmos $forward_p
            lappend devices [list MNK1 s ckp nx VNB $nmos {*}$keeper_n]
            lappend devices [list MNK0 nx m VGND VNB $nmos {*}$keeper_n]
            lappend devices [list MPK1 s ckn px VPB $pmos {*}$keeper_p]
            lappend devices [list MPK0 px m VPWR VPB $pmos {*}$keeper_p]

            # Enable inverter from the storage node to the NAND2
            add_fingers devices enable $drive MNE en s VGND VNB $nmos $enable_n
            add_fingers devices enable $drive MPE en s VPWR VPB $pmos $enable_p

            # NAND2 of X fingers on CLK, each NMOS next to nb, and of X
            # enable NMOS fingers with one narrow enable PMOS
            set fingers [clkgate_fingers nand $drive]
            for {set k 0} {$k < $fingers} {incr k} {
                lappend devices [list MNA$k nb $clk na$k VNB $nmos {*}$nand_n]
                lappend devices [list MNB$k na$k en VGND VNB $nmos {*}$nand_n]
            }
            for {set k 0} {$k < $fingers} {incr k} {
                lappend devices [list MPA$k nb $clk VPWR VPB $pmos {*}$nand_p]
            }
            add_fingers devices hold $drive MPB nb en VPWR VPB $pmos $hold_p

            # Output inverter, more PMOS fingers than NMOS
            add_fingers devices output_n $drive MNO $gclk nb VGND VNB $nmos $output_n
            add_fingers devices output_p $drive MPO $gclk nb VPWR VPB $pmos $output_p
        }
        tap {
        }
        default {
            error "relatchgen: the CDL writer has no topology for family $family yet"
        }
    }
    foreach device $devices {
        lassign $device name - - - - - width length
        check_device $name $width $length
    }
    return $devices
}

# Ports of a cell in the kit's order (sorted by name)
proc ::relatchgen::cell_ports {entry} {
    set ports [concat [dict get $entry inputs] [dict get $entry outputs]]
    if {[dict get $entry family] eq "tap"} {
        lappend ports VGND VPWR
    } else {
        lappend ports VGND VNB VPB VPWR
    }
    return [lsort $ports]
}

# Return the CDL text of one cell
proc ::relatchgen::cdl_text {name entry} {
    return [cdl_format $name "cells.yaml" [cell_ports $entry] [cdl_devices $entry]]
}

# Format a subcircuit from its ports and devices
proc ::relatchgen::cdl_format {name origin ports devices} {
    set lines [list "* $name, written by the relatchgen CDL writer from $origin"]
    lappend lines ".SUBCKT $name [join $ports]"
    foreach device $devices {
        lassign $device device_name drain gate source bulk model width length
        lappend lines [format "X%s %s %s %s %s %s w=%.2f l=%.2f" \
            $device_name $drain $gate $source $bulk $model $width $length]
    }
    lappend lines ".ENDS $name"
    return "[join $lines \n]\n"
}

# Write build/cdl/CELL.cdl
proc ::relatchgen::write_cdl {name text directory} {
    return [write_text [file join $directory $name.cdl] $text]
}

# Write a text file, making its folder, and report it
proc ::relatchgen::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "relatchgen: wrote $path"
    return $path
}

# Devices of a test structure, given as {name drain gate source n|p width length}
proc ::relatchgen::structure_devices {name devices} {
    set list {}
    foreach device $devices {
        if {[llength $device] != 7} {
            error "relatchgen: structure $name has a garbled device {$device}"
        }
        lassign $device device_name drain gate source kind width length
        switch -- $kind {
            n {lappend list [list $device_name $drain $gate $source VNB $::template::nmos_model $width $length]}
            p {lappend list [list $device_name $drain $gate $source VPB $::template::pmos_model $width $length]}
            default {error "relatchgen: structure $name device $device_name is of kind $kind, not n or p"}
        }
        check_device $device_name $width $length
    }
    return $list
}
