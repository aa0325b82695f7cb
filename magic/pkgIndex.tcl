# relatchgen package index
package ifneeded relatchgen 0.1 [list apply {{dir} {
    foreach part {catalogue plan rows route maze layout cdl draw inverter latch clkgate tap build} {
        source [file join $dir $part.tcl]
    }
    package provide relatchgen 0.1
}} $dir]
