# usage: tclsh benches/frozen.tcl NPTS NSRC (a signoff command bench: SIGNOFF_DIR, _HEADER,
# _NETLIST, _VDD and _TEMP set; started in the project's root)
# The main loop at NPTS frozen points spread evenly over the trimmed 100 us window, with the
# resistive source (NSRC 1) and then with the resonant element (NSRC 2): benches/loop.sp in two
# passes. Pass 0 trims the ramp, runs it and writes every node's voltage at each point. Pass 1, once
# a point, holds the ramp's nodes at the point's levels with those voltages as nodesets, so that its
# operating points converge in a few Newton steps and on the ramp's own solution.
# A source's figures are printed only when every point gave them; a point whose operating point
# failed fails the run.
set root [pwd]
set bench frozen
source [file join $root benches lib cmdbench.tcl]

lassign $argv npts nsrc
if {[llength $argv] != 2 || ![string is integer -strict $npts] || $npts < 2
    || $nsrc ni {1 2}} {
    fail "usage: tclsh benches/frozen.tcl NPTS NSRC (NPTS >= 2, NSRC 1 or 2)"
}
run_folder

proc write_file {name text} {
    global dir
    set f [open [file join $dir $name] w]; puts -nonewline $f $text; close $f
}

# RAMP PASS
write_file ns.inc ""
set text [ngspice loop.sp ramp.log -D pass=0 -D npts=$npts]
foreach line [regexp -all -line -inline {^(itrim\S*_ua|hold_\S+) = \S+$} $text] { puts $line }
if {![regexp -line {^frozen: (\S+) (\S+) (\S+)$} $text -> trimok tranok itr]} {
    fail "the ramp pass printed no 'frozen:' line (see ramp.log)"
}
if {$trimok != 1 || $tranok != 1} {
    fail "the ramp was not trimmed or its transient stopped short (trimok $trimok, tranok $tranok): no figure"
}
set points {}
for {set k 1} {$k <= $npts} {incr k} {
    if {![regexp -line "^frozen $k: (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\$" $text -> pct l1 l2 l3 ld]} {
        fail "the ramp pass printed no levels of point $k"
    }
    lappend points [list $k $pct $l1 $l2 $l3 $ld]
}

# POINT PASSES
# the ramp's node voltages at the point as nodesets, less the holds' own nodes (0 V while the ramp
# runs) and device branches
proc nodesets {k} {
    global dir
    set path [file join $dir ns_$k.ic]
    if {![file exists $path]} { fail "the ramp pass wrote no ns_$k.ic" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach line $lines {
        if {![regexp {^\.ic v\(([^)]+)\)\s*=\s*(\S+)$} $line -> node v]} continue
        if {[string match *#* $node] || [regexp {^h[vs][123d]$} $node]} continue
        lappend out ".nodeset v($node)=$v"
    }
    if {[llength $out] < 10} { fail "ns_$k.ic holds [llength $out] node voltages" }
    return [join $out \n]\n
}

set sfxs [lrange {"" _bvd} 0 [expr {$nsrc - 1}]]
set figs [dict create]
set failed {}
foreach pt $points {
    lassign $pt k pct l1 l2 l3 ld
    write_file ns.inc [nodesets $k]
    set text [ngspice loop.sp point_$k.log -D pass=1 -D pct=$pct -D itr=$itr \
        -D t1=$l1 -D t2=$l2 -D t3=$l3 -D td=$ld -D nsrc=$nsrc]
    regexp -line {^hold_mv = (\S+)$} $text -> hmv
    regexp -line {^hold_na = (\S+)$} $text -> hna
    puts "point $k ($pct %): held within [expr {[info exists hmv] ? $hmv : {?}}] mV, the holds carry [expr {[info exists hna] ? $hna : {?}}] nA"
    unset -nocomplain hmv hna
    if {[regexp -line {^point .*not held.*$} $text line]} {
        puts $line
        lappend failed $k
        continue
    }
    foreach line [regexp -all -line -inline {^point .*$} $text] { puts $line }
    foreach sfx $sfxs {
        set got {}
        foreach line [regexp -all -line -inline "^(ugf(_start)?${sfx}_mhz|pm${sfx}_deg|bw${sfx}_mhz) = \\S+\$" $text] {
            if {![regexp {^(\S+) = (\S+)$} $line -> name v] || ![string is double -strict $v]} {
                fail "point $k: the line '$line' is garbled"
            }
            lappend got $name $v
        }
        dict set figs $k $sfx $got
    }
}

# FIGURES
foreach sfx $sfxs {
    set all 1
    foreach pt $points {
        set k [lindex $pt 0]
        if {[lsearch $failed $k] >= 0 || ![dict exists $figs $k $sfx] || [llength [dict get $figs $k $sfx]] != 6} {
            set all 0
        }
    }
    if {$all} {
        foreach pt $points {
            foreach {name v} [dict get $figs [lindex $pt 0] $sfx] { puts "$name = $v" }
        }
    } else {
        puts "frozen: a point or a figure of the source '[expr {$sfx eq {} ? {resistive} : {resonant}}]' is missing, so none of its figures is printed"
    }
}
if {[llength $failed]} {
    fail "the operating point of point(s) [join $failed {, }] failed"
}
