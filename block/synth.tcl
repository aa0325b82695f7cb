# Gated-register synthesis

yosys -import
package require json

set liberty build/lib/rlg12t__tt_025C_1v80.lib
set rtl     block/gated_register.v
set top     gated_register
set netlist build/block/gated_register.v

proc stop {message} {
    puts stderr "synth: $message"
    exit 1
}

# Check the inputs
foreach {what path} [list Liberty $liberty RTL $rtl] {
    if {![file isfile $path]} {
        stop "the $what file $path is missing"
    }
}

# Read the cells and the RTL
read_liberty -lib $liberty
read_verilog -sv $rtl
hierarchy -check -top $top

# Synthesise and map to the library
synth -top $top -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Refuse a cell that the Liberty does not hold
set handle [open $liberty]
set cells [lmap {match cell} [regexp -all -inline {\mcell\s*\(\s*"?([^")\s]+)} [read $handle]] {set cell}]
close $handle
file mkdir [file dirname $netlist]
write_json [file rootname $netlist].json
set handle [open [file rootname $netlist].json]
set design [json::json2dict [read $handle]]
close $handle
set foreign {}
dict for {name cell} [dict get $design modules $top cells] {
    if {[dict get $cell type] ni $cells} {
        lappend foreign "$name ([dict get $cell type])"
    }
}
if {$foreign ne ""} {
    stop "the netlist holds [llength $foreign] cells that are not in $liberty: [lrange $foreign 0 4]"
}

# Write the netlist
write_verilog -noattr -noexpr -nohex -nodec $netlist

# Refuse an assign, which leaves an output without a cell of its own
set handle [open $netlist]
set text [read $handle]
close $handle
if {[regexp {\massign\M} $text]} {
    stop "$netlist holds an assign statement"
}
puts "synth: wrote $netlist"
