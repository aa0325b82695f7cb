# Power grid

# Connect the supply and well pins
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met5

# Follow the cell rails on met1
add_pdn_stripe -grid core -layer met1 -width $::template::rail_width -followpins

# Strap with the sky130hd widths and pitches. The offsets are shorter than
# sky130hd's, so that a core of 18 um or more holds a strap of each net.
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 27.14 -offset 2.76
add_pdn_stripe -grid core -layer met5 -width 1.60 -pitch 27.20 -offset 2.72

add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}

pdngen
