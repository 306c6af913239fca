# Tests of tools/check_netlist.tcl, the leaf-cell netlist lint of the build.
# Run: tclsh tests/test_check_netlist.tcl. Prints 'N passed, N failed'; exits 1 on any failure.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set lint [file join [file dirname $here] tools check_netlist.tcl]
proc lint {args} {
    set code [catch {exec tclsh $::lint {*}$args} out]
    list $code $out
}
test clean {a cell whose nets all close passes} -body {
    lint [file join $here cases clean_cell.spice]
} -result {0 {}}
test dangling {a gate on a net nothing else touches fails, naming the net} -body {
    lassign [lint [file join $here cases dangling.spice]] code out
    list $code [string match "*net1 touches one pin only*" $out]
} -result {1 1}
test ideal {an element that is not a kit device fails} -body {
    lassign [lint [file join $here cases ideal_element.spice]] code out
    list $code [string match "*not a kit device*" $out]
} -result {1 1}
test missing {a missing netlist fails} -body {
    lindex [lint [file join $here cases no_such.spice]] 0
} -result 1
finish_tests
