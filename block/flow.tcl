# Block flow helpers

# Stop the tool with a message and a failing exit code
proc stop {message} {
    puts stderr "$::step: $message"
    exit 1
}

# Find the kit's technology LEF
proc tech_lef {} {
    if {![info exists ::env(PDK_ROOT)]} {
        stop "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
}
