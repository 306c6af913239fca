# LUZIA command benches' common part (benches/model.tcl, benches/frozen.tcl): the run folder, the
# inlining of control snippets as signoff does for its decks, and ngspice runs whose printed lines
# are read back. The sourcing script sets root (the project's root) and bench (a tag for messages).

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
