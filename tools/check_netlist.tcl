# Netlist lint for the leaf cells that xschem writes: a net that touches only one device pin and
# is not a port is a dangling pin (a label placed off its pin in the schematic), and fails.
# Usage: tclsh tools/check_netlist.tcl CELL.spice ...   Exit 1 on the first fault found.
# Kit devices and the number of pins they take before the model name.
set pins {sg13_lv_nmos 4 sg13_lv_pmos 4 rppd 3 rhigh 3 rsil 3 cap_cmim 2 cparasitic 2}
set status 0
foreach path $argv {
    if {![file readable $path]} { puts "check_netlist: cannot read $path"; exit 1 }
    set f [open $path r]; set lines [split [read $f] \n]; close $f
    set ports {}
    set count [dict create]
    set cell ""
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} { set cell [lindex $w 1]; set ports [lrange $w 2 end]; continue }
        if {[string index $key 0] in {* . +}} continue
        set model ""
        foreach {m n} $pins { if {[lsearch -exact $w $m] == $n + 1} { set model $m; break } }
        if {$model eq ""} {
            puts "check_netlist: $path: not a kit device line: $line"; set status 1; continue
        }
        foreach node [lrange $w 1 [dict get $pins $model]] { dict incr count $node }
    }
    if {$cell eq ""} { puts "check_netlist: $path: no .subckt line"; set status 1; continue }
    dict for {node n} $count {
        if {$n == 1 && [lsearch -exact $ports $node] < 0 && ![string equal -nocase $node VSS]} {
            puts "check_netlist: $path: net $node touches one pin only (dangling)"; set status 1
        }
    }
    foreach p $ports {
        if {![dict exists $count $p]} { puts "check_netlist: $path: port $p is not connected"; set status 1 }
    }
}
exit $status
