# relatchgen unit tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. magic]
package require relatchgen

# Load the plan helpers, then run every .test file here and print one closing count
source [file join $here plans.tcl]
configure -testdir $here -file *.test -verbose {start pass error}
foreach file [lsort [glob -directory $here *.test]] {
    puts "relatchgen tests: [file tail $file]"
    source $file
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "$passed passed, $failed failed, $skipped skipped"

# Fail on a skipped test as on a failed one, since nothing here may be skipped
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
