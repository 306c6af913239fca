# Tests of the command benches' node-voltage reading (benches/lib/cmdbench.tcl, ramp_nodesets): a
# table as ngspice's 'wrdata FILE all' writes it, read at given instants. Each case runs in a child
# tclsh, since the procedure ends the bench on a bad file. Run: tclsh tests/test_cmdbench.tcl.
# Prints 'N passed, N failed'; exits 1 on any failure.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tmp [test_tmpdir cmdbench]

# a table of ROWS (each a list: time, then one value a name) under NAMES in a fresh folder; the
# child reads it at INSTANTS and prints each point's nodeset lines, or what made it stop
proc read_at {names rows instants} {
    set dir [makeDirectory run_[clock clicks]]
    set f [open [file join $dir nodes.txt] w]
    puts $f " [join $names {  }]"
    foreach r $rows { puts $f " [join $r {  }]" }
    close $f
    set script [file join $dir child.tcl]
    set g [open $script w]
    puts $g "set root [list $::root]; set bench test; set dir [list $dir]"
    puts $g {source [file join $root benches lib cmdbench.tcl]}
    puts $g "ramp_nodesets nodes.txt [list $instants]"
    puts $g {foreach k [lsort -integer [array names nodesets]] { puts "point $k"; puts -nonewline $nodesets($k) }}
    close $g
    catch {exec tclsh $script 2>@1} out
    return $out
}

# three nodes that move, eight that do not (the reader wants ten at least), a second time column,
# a branch and a hold's two nodes
set names {time a x.b time v1#branch hv1 hs1 x.c n1 n2 n3 n4 n5 n6 n7 n8}
set rows {}
foreach r {
    {0.0   0.0 1.0 0.0  1e-3 0.0 0.0 0.5}
    {1e-6  1.0 1.0 1e-6 1e-3 0.0 0.0 0.5}
    {3e-6  3.0 0.0 3e-6 1e-3 0.0 0.0 0.7}
} { lappend rows [concat $r {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}] }

proc lines_of {out k} {
    regexp "point $k\n((?:\\.nodeset\[^\n\]*\n?)*)" $out -> block
    return [string trim $block]
}

# the value a point's nodesets give NODE, or "" where they give none
proc value_of {block node} {
    set v ""
    regexp -line "^\\.nodeset v\\([string map {. \\.} $node]\\)=(\\S+)\$" $block -> v
    return $v
}
proc near {a b} { expr {$a ne "" && abs($a - $b) < 1e-9} }

test nodesets-interpolated {values between two steps are interpolated; a step's own value is kept} -body {
    set out [read_at $names $rows {1e-6 2e-6}]
    set p1 [lines_of $out 1]
    set p2 [lines_of $out 2]
    list [near [value_of $p1 a] 1.0] [near [value_of $p1 x.c] 0.5] [near [value_of $p2 a] 2.0] \
        [near [value_of $p2 x.b] 0.5] [near [value_of $p2 x.c] 0.6] [near [value_of $p2 n8] 0.8]
} -result {1 1 1 1 1 1}

test nodesets-left-out {the second time column, branches and the holds' own nodes are left out} -body {
    set out [lines_of [read_at $names $rows {2e-6}] 1]
    list [regexp {time|#|hv1|hs1} $out] [regexp -all {\.nodeset} $out]
} -result {0 11}

test nodesets-past-the-end {an instant past the table's last step stops the bench} -body {
    string match "*ends before*" [read_at $names $rows {1e-6 4e-6}]
} -result 1

test nodesets-short-row {a row with a field missing stops the bench} -body {
    string match "*a row of 15 fields*" [read_at $names [list [lrange [lindex $rows 0] 0 end-1]] {0.0}]
} -result 1

finish_tests {file delete -force $tmp}
