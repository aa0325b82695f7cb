# Gated-register place and route

set top       gated_register
set run       build/block
set liberty   build/lib/rlg12t__tt_025C_1v80.lib
set netlist   $run/gated_register.v
set sdc       block/gated_register.sdc
set site_lef  tech/unit12t.lef

# Core size in sites and rows, and the margin to the die edge
set core_sites   80
set core_rows    9
set margin_sites 10
set margin_rows  1

set step pnr
source block/flow.tcl

set tech_lef [tech_lef]

source tech/template.tcl
set cell_lefs [lsort [glob -nocomplain build/lef/${::template::prefix}*.lef]]

# Check the views
foreach {what path} [list "technology LEF" $tech_lef "site LEF" $site_lef \
                         Liberty $liberty netlist $netlist SDC $sdc] {
    if {![file isfile $path]} {
        stop "the $what $path is missing"
    }
}
if {$cell_lefs eq ""} {
    stop "build/lef holds no cell LEF; run make lib"
}

# Fix the thread count, so that every machine routes the block alike
set_thread_count 2

# Read the views and link
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_liberty $liberty
read_verilog $netlist
if {[catch {link_design $top} message]} {
    stop "the netlist does not link: $message"
}
read_sdc $sdc

# Floorplan on whole sites and rows, so that the rows, the site columns and
# the 0.34 um tracks line up with the cell pins
set width  $::template::site_width
set height $::template::cell_height
set core_x [expr {$margin_sites * $width}]
set core_y [expr {$margin_rows * $height}]
set core_area [list $core_x $core_y \
                   [expr {$core_x + $core_sites * $width}] [expr {$core_y + $core_rows * $height}]]
set die_area  [list 0 0 \
                   [expr {(2 * $margin_sites + $core_sites) * $width}] \
                   [expr {(2 * $margin_rows + $core_rows) * $height}]]
initialize_floorplan -site $::template::site_name -die_area $die_area -core_area $core_area
source tech/tracks.tcl

# Place taps and build the power grid
source tech/tapcell.tcl
source tech/pdn.tcl

# Place the cells and the pins
set_routing_layers -signal met1-met4
global_placement -skip_io -density 0.6
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement

# Fill every gap with taps, because a gap of one or two sites breaks the
# n-well spacing (nwell.2a) and leaves a well untied until fill_1 exists
filler_placement $tap_cell
check_placement -verbose

# Refuse an unplaced instance
set unplaced {}
foreach inst [[ord::get_db_block] getInsts] {
    if {![$inst isPlaced]} {
        lappend unplaced [$inst getName]
    }
}
if {$unplaced ne ""} {
    stop "[llength $unplaced] instances are not placed: [lrange $unplaced 0 9]"
}

# Route
global_route -congestion_iterations 30
detailed_route -output_drc $run/5_route_drc.rpt -or_seed 1 -verbose 1

# Write the routed block
write_db $run/6_final.odb
write_def $run/6_final.def
puts "pnr: wrote $run/6_final.odb and $run/6_final.def"
