# Gated-register GDS from the routed DEF

set top  gated_register
set def  build/block/6_final.def
set gds  build/block/6_final.gds
set mags build/mag

set step gds
source block/flow.tcl

set tech_lef [tech_lef]
foreach path [list $def $tech_lef] {
    if {![file isfile $path]} {
        stop "$path is missing"
    }
}

# List the cells that the DEF places, and refuse one with no layout
set handle [open $def]
set text [read $handle]
close $handle
if {![regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $text -> components]} {
    stop "$def has no COMPONENTS section"
}
set masters [lsort -unique [lmap {line master} \
    [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $components] {set master}]]
foreach master $masters {
    if {![file isfile $mags/$master.mag]} {
        stop "$def places $master, which has no layout $mags/$master.mag"
    }
}

# Search only the cell layouts and the tiles. No cell LEF is read, so def
# read takes each cell from its .mag and never from an abstract view.
drc off
path search [list $mags tiles]
lef read [file normalize $tech_lef]
def read [file normalize $def]

# Refuse a cell or tile that Magic could not read
load $top
foreach cell [cellname list allcells] {
    if {"not-found" in [cellname flags $cell]} {
        stop "Magic could not read the layout of $cell"
    }
}
set children [cellname list children $top]
foreach master $masters {
    if {$master ni $children} {
        stop "$top holds no instance of $master after def read"
    }
}

gds write $gds
puts "gds: wrote $gds"
exit 0
