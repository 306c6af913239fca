# LUZIA command benches' common part (benches/model.tcl, benches/frozen.tcl): the run folder, the
# inlining of control snippets as signoff does for its decks, ngspice runs whose printed lines are
# read back, and frozen ramp points in two passes. The sourcing script sets root (the project's
# root) and bench (a tag for messages).

proc fail {msg} {
    global bench
    puts "$bench: $msg"
    exit 1
}

# RUN FOLDER
# dir, vdd and temp from signoff's environment; the decks include header.spice and cells.spice
# beside them; the kit's OSDI and any given here load from .spiceinit there
proc run_folder {args} {
    global env dir vdd temp
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set temp $env(SIGNOFF_TEMP)
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    file copy -force $env(SIGNOFF_HEADER) [file join $dir header.spice]
    file copy -force $env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach lib {mosvar psp103 psp103_nqs r3_cmc} {
        puts $f "osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi $lib.osdi]"
    }
    foreach lib $args {
        puts $f "osdi $lib"
    }
    close $f
}

# a deck's control snippets (.include $ROOT/...ctl) are inlined, as signoff does for its decks
proc inline {path} {
    global root
    set f [open $path]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+\$ROOT/(\S+)} $line -> rel]} {
            if {[string match *.ctl $rel]} {
                lappend out [inline [file join $root $rel]]
                continue
            }
            set line ".include [file join $root $rel]"
        }
        lappend out $line
    }
    return [join $out \n]
}

# benches/DECK run in the run folder with ngspice's ARGS (-D name=value ...); LOG holds what it
# printed, LOG.err its notes. An ngspice error line fails the bench.
proc ngspice {deck log args} {
    global dir root
    set f [open [file join $dir $deck] w]
    puts $f [inline [file join $root benches $deck]]
    close $f
    # stderr apart, so that its notes do not break the printed lines
    set cmd [list ngspice -b {*}$args $deck]
    if {[catch {exec sh -c "cd [list $dir] && exec [join $cmd] > [list $log] 2> [list $log.err]"} msg]} {
        fail "ngspice $deck failed: $msg (see $log and $log.err)"
    }
    set f [open [file join $dir $log]]; set text [read $f]; close $f
    set f [open [file join $dir $log.err]]; set err [read $f]; close $f
    foreach t [list $text $err] {
        if {[regexp -line {^(Error|ERROR).*$} $t line]} { fail "ngspice $deck: $line" }
    }
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> v] || ![string is double -strict $v]} {
        fail "no figure $name in the log"
    }
    return $v
}

proc write_file {name text} {
    global dir
    set f [open [file join $dir $name] w]; puts -nonewline $f $text; close $f
}

# NODESETS FROM AN OPERATING POINT
# the lines that ngspice's 'print all > FILE' wrote of an op plot, as .nodeset lines: node voltages
# only (no branch, device or vector names), less the ramp holds' own nodes and the held nodes, whose
# levels the holds set
proc nodesets_from_print {name} {
    global dir
    set path [file join $dir $name]
    if {![file exists $path]} { fail "no operating point was written to $name" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set ns {}
    foreach line $lines {
        if {[regexp {^(\S+)\s+=\s+(\S+)$} $line -> node v] && ![regexp {[#@(]} $node]
            && ![regexp {^h[vs][123d]$|\.vg[123]$|\.vd$} $node] && [string is double -strict $v]} {
            lappend ns ".nodeset v($node)=$v"
        }
    }
    if {[llength $ns] < 10} { fail "$name holds [llength $ns] node voltages" }
    return [join $ns \n]\n
}

# FROZEN POINTS IN TWO PASSES (decks with benches/lib/rampstops.ctl in pass 0)
# RAMP PASS
# the trim, then the trimmed ramp; returns the ITRIM trim, the pin's mean voltage during the trim
# and a list of {k pct vg1 vg2 vg3 vd}, one a point, and leaves each point's nodesets
proc ramp_pass {deck tag npts args} {
    global dir
    write_file ns.inc ""
    file delete -force [file join $dir op0.txt]
    set text [ngspice $deck trim$tag.log -D pass=0 -D trimrun=1 {*}$args]
    foreach line [regexp -all -line -inline {^itrim\S*_ua = \S+$} $text] { puts $line }
    if {![regexp -line {^ramp trim: (\S+) (\S+) (\S+)$} $text -> trimok itr vpin]} {
        fail "the trim printed no 'ramp trim:' line (see trim$tag.log)"
    }
    if {$trimok != 1} { fail "the ramp was not trimmed (trim$tag.log): no figure" }
    if {[file exists [file join $dir op0.txt]]} { write_file ns.inc [nodesets_from_print op0.txt] }
    set text [ngspice $deck ramp$tag.log -D pass=0 -D trimrun=0 -D itr=$itr -D npts=$npts {*}$args]
    if {![regexp -line {^ramp run: (\S+) (\S+) (\S+)$} $text -> tranok tstart tw] || $tranok != 1} {
        fail "the trimmed ramp's transient stopped short (ramp$tag.log): no figure"
    }
    set points {}
    for {set k 1} {$k <= $npts} {incr k} {
        if {![regexp -line "^frozen $k: (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\$" $text -> pct l1 l2 l3 ld]} {
            fail "the ramp pass printed no levels of point $k (ramp$tag.log)"
        }
        lappend points [list $k $pct $l1 $l2 $l3 $ld]
    }
    # every node's voltage at each point, the start's 200 ns after the START edge (once the
    # switches and the release have settled; 10 ns after it, the start's operating point took gmin
    # stepping, which failed at ss_cold)
    # and 0.5 us later, for a point that does not hold from its own
    set instants {}
    for {set k 0} {$k < $npts} {incr k} {
        set t [expr {$k == 0 ? $tstart + 200e-9 : $tstart + $k*$tw/($npts - 1)}]
        lappend instants $t [expr {$t + 0.5e-6}]
    }
    ramp_nodesets ramp_nodes.txt $instants
    # 20 MB a run, read once
    file delete [file join $dir ramp_nodes.txt]
    return [list $itr $vpin $points]
}

# the node voltages of 'wrdata FILE all' (single time scale, names on the first line) at each of
# INSTANTS, interpolated between steps, as .nodeset lines in nodesets(K), K from 1; device
# branches and the ramp holds' own nodes (0 V while the ramp runs) are left out
proc ramp_nodesets {name instants} {
    global dir nodesets
    set f [open [file join $dir $name]]
    set names [regexp -all -inline {\S+} [gets $f]]
    set keep {}
    foreach n $names i [lsearch -all $names *] {
        if {$i > 0 && $n ne "time" && ![string match *#* $n] && ![regexp {^h[vs][123d]$} $n]} {
            lappend keep $i
        }
    }
    if {[lindex $names 0] ne "time" || [llength $keep] < 10} { fail "$name: no node voltages against time" }
    array unset nodesets
    set k 0
    set prev {}
    while {$k < [llength $instants] && [gets $f line] >= 0} {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names]} { fail "$name: a row of [llength $row] fields" }
        while {$k < [llength $instants] && [lindex $row 0] >= [lindex $instants $k]} {
            set tk [lindex $instants $k]
            set a [expr {$prev eq "" ? 1.0 : ($tk - [lindex $prev 0])/([lindex $row 0] - [lindex $prev 0])}]
            set ns {}
            foreach i $keep {
                set v1 [lindex $row $i]
                set v [expr {$prev eq "" ? $v1 : [lindex $prev $i] + $a*($v1 - [lindex $prev $i])}]
                lappend ns ".nodeset v([lindex $names $i])=$v"
            }
            set nodesets([incr k]) [join $ns \n]\n
        }
        set prev $row
    }
    close $f
    if {$k < [llength $instants]} { fail "$name ends before [lindex $instants $k] s" }
}

# POINT PASS
# the point held, from the ramp's node voltages there as nodesets; returns what the pass printed,
# or "" where the point was not held in any of its tries
proc point_pass {deck tag itr pt args} {
    global nodesets
    lassign $pt k pct l1 l2 l3 ld
    if {![info exists nodesets([expr {2*$k}])]} { fail "no node voltages of point $k" }
    # a point not held with ngspice's own solver is tried again with KLU, and then with KLU from
    # the voltages 0.5 us later: at ss_cold the loop's 12.5 and 25 % points held with KLU, its
    # 37.5 % point only from the later voltages (doc/notes/bench_frozen_op_ss_cold.md)
    foreach {solver at} {sparse 0 klu 0 klu 1} {
        set ns $nodesets([expr {2*$k - 1 + $at}])
        write_file ns.inc [expr {$solver eq "klu" ? ".option klu\n" : ""}]$ns
        set try [expr {$solver eq "sparse" ? "" : ($at ? "_klu_late" : "_klu")}]
        set text [ngspice $deck point$tag\_$k$try.log -D pass=1 -D pct=$pct -D itr=$itr \
            -D t1=$l1 -D t2=$l2 -D t3=$l3 -D td=$ld {*}$args]
        set hmv ?; set hna ?
        regexp -line {^hold_mv = (\S+)$} $text -> hmv
        regexp -line {^hold_na = (\S+)$} $text -> hna
        puts "point $k ($pct %, $solver[expr {$at ? ", voltages 0.5 us later" : ""}]): held within $hmv mV, the holds carry $hna nA"
        foreach line [regexp -all -line -inline {^point .*$} $text] { puts $line }
        if {![regexp -line {^hold: .*$} $text line]} { return $text }
        puts $line
    }
    return ""
}
