# Layout plan helpers for the tests

# Layers that a net's routed shapes use
proc net_layers {plan net} {
    set layers {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 1] eq $net} {
            lappend layers [lindex $shape 0]
        }
    }
    lsort -unique $layers
}

# Shapes of other nets on li1 nearer than the li1 space to an input pin
proc crowded_inputs {plan} {
    set shapes [concat [relatchgen::fixed_shapes [dict get $plan placement] [dict get $plan width]] \
        [dict get $plan shapes]]
    set near {}
    foreach label [dict get $plan labels] {
        lassign $label name direction rect
        if {$direction ne "input"} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        foreach shape $shapes {
            lassign $shape layer net a1 b1 a2 b2
            if {$layer eq "li1" && $net ne $name
                    && max($a1 - $x2, $x1 - $a2, $b1 - $y2, $y1 - $b2) < 34} {
                lappend near "$name: $net"
            }
        }
    }
    return $near
}
