namespace eval ramppoints {
    namespace export instants read_table sample frozen_zt
    variable shares {0 25 50 75 100}
}

# a number, neither NaN nor infinite
proc ramppoints::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} ok] && $ok}
}

proc ramppoints::number {what value} {
    if {![finite $value]} {
        error "ramppoints: $what is not a number: $value"
    }
    return $value
}

# ramp points, s
proc ramppoints::instants {tstart tw} {
    variable shares
    number tstart $tstart
    number tw $tw
    if {$tw <= 0} {
        error "ramppoints: the window must be positive (tw = $tw)"
    }
    lmap share $shares { expr {$tstart + $share / 100.0 * $tw} }
}

# wrdata file: time value [time value ...] a line, first pair kept
proc ramppoints::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "ramppoints: cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set times {}
    set values {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] < 2} {
            error "ramppoints: $path line $n holds fewer than two columns: $line"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "ramppoints: $path line $n: '$field' is not a number"
            }
        }
        lassign $fields t v
        if {[llength $times] && $t <= [lindex $times end]} {
            error "ramppoints: $path line $n: time does not increase ($t)"
        }
        lappend times $t
        lappend values $v
    }
    if {[llength $times] < 2} {
        error "ramppoints: $path holds fewer than two samples"
    }
    list $times $values
}

# linear interpolation, no extrapolation
proc ramppoints::sample {times values instants} {
    set n [llength $times]
    if {$n != [llength $values]} {
        error "ramppoints: [llength $values] values for $n times"
    }
    if {$n < 2} {
        error "ramppoints: fewer than two samples"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    foreach t $instants {
        number instant $t
        if {$t < $first || $t > $last} {
            error "ramppoints: instant $t lies outside the table ($first to $last)"
        }

        # bisection: times(lo) <= t <= times(hi)
        set lo 0
        set hi [expr {$n - 1}]
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            if {[lindex $times $mid] <= $t} {
                set lo $mid
            } else {
                set hi $mid
            }
        }
        set t0 [lindex $times $lo]
        set t1 [lindex $times $hi]
        set v0 [lindex $values $lo]
        set v1 [lindex $values $hi]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
    }
    return $result
}

# zt_p<share>_kohm lines of an ngspice log; the last of each share counts, other shares are ignored
proc ramppoints::frozen_zt {path} {
    variable shares
    if {![file isfile $path] || ![file readable $path]} {
        error "ramppoints: cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set zt [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*zt_p(\d+)_kohm\s*=\s*(\S+)\s*$} $line -> share value]} continue
        set share [scan $share %d]
        if {$share ni $shares} continue
        if {![finite $value] || $value <= 0} {
            error "ramppoints: $path: zt_p${share}_kohm is not a positive number: $value"
        }
        dict set zt $share $value
    }
    set result [dict create]
    foreach share $shares {
        if {![dict exists $zt $share]} {
            error "ramppoints: $path holds no zt_p${share}_kohm"
        }
        dict set result $share [dict get $zt $share]
    }
    return $result
}

# COMMAND LINE
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh ramppoints.tcl WAVEFILE TSTART TW"
        exit 2
    }
    lassign $argv path tstart tw
    if {[catch {
        lassign [ramppoints::read_table $path] times values
        set levels [ramppoints::sample $times $values [ramppoints::instants $tstart $tw]]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach share $ramppoints::shares level $levels {
        puts [format "v_p%d = %.6g" $share $level]
    }
}
