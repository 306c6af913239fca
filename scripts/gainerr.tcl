source [file join [file dirname [file normalize [info script]]] ramppoints.tcl]

namespace eval gainerr {
    namespace export line_db worst_db
    variable margin 0.05
}

proc gainerr::positive {what value} {
    if {![ramppoints::finite $value] || $value <= 0} {
        error "gainerr: $what is not a positive number: $value"
    }
    return $value
}

# ideal dB-linear |Zt|, dB re 1 Ohm
proc gainerr::line_db {t tstart tw {zstart 500.0} {zend 50e3}} {
    foreach {what value} [list t $t tstart $tstart] {
        if {![ramppoints::finite $value]} {
            error "gainerr: $what is not a number: $value"
        }
    }
    positive tw $tw
    positive zstart $zstart
    positive zend $zend
    set db0 [expr {20 * log10($zstart)}]
    set db1 [expr {20 * log10($zend)}]
    expr {$db0 + ($db1 - $db0) * ($t - $tstart) / double($tw)}
}

# worst signed deviation 20 log10(zt/line) over the middle 90 % of the window: at every sample
# inside it and at its two ends, interpolated
proc gainerr::worst_db {times zt tstart tw {zstart 500.0} {zend 50e3}} {
    variable margin
    if {[llength $times] != [llength $zt]} {
        error "gainerr: [llength $zt] values of zt for [llength $times] times"
    }
    if {![ramppoints::finite $tstart]} {
        error "gainerr: tstart is not a number: $tstart"
    }
    positive tw $tw
    set previous {}
    foreach t $times z $zt {
        if {![ramppoints::finite $t]} {
            error "gainerr: time $t is not a number"
        }
        if {$previous ne {} && $t <= $previous} {
            error "gainerr: time does not increase at $t"
        }
        set previous $t
        positive "zt at $t" $z
    }

    set ta [expr {$tstart + $margin * $tw}]
    set tb [expr {$tstart + (1 - $margin) * $tw}]
    set span_times {}
    set span_zt {}
    foreach t $times z $zt {
        if {$t > $ta && $t < $tb} {
            lappend span_times $t
            lappend span_zt $z
        }
    }
    if {[llength $span_times] < 2} {
        error "gainerr: fewer than 2 samples between $ta and $tb"
    }
    if {[lindex $times 0] > $ta || [lindex $times end] < $tb} {
        error "gainerr: the table does not span $ta to $tb"
    }
    lassign [ramppoints::sample $times $zt [list $ta $tb]] za zb
    set span_times [list $ta {*}$span_times $tb]
    set span_zt [list $za {*}$span_zt $zb]

    set max -Inf
    set min Inf
    foreach t $span_times z $span_zt {
        set err [expr {20 * log10($z) - [line_db $t $tstart $tw $zstart $zend]}]
        if {$err > $max} { set max $err }
        if {$err < $min} { set min $err }
    }
    set worst [expr {abs($max) >= abs($min) ? $max : $min}]
    list $worst $max $min
}

# COMMAND LINE
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh gainerr.tcl FILE TSTART TW"
        exit 2
    }
    lassign $argv path tstart tw
    if {[catch {
        lassign [ramppoints::read_table $path] times zt
        lassign [gainerr::worst_db $times $zt $tstart $tw] worst max min
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "err_db = %.3f" $worst]
    puts [format "err_max_db = %.3f" $max]
    puts [format "err_min_db = %.3f" $min]
}
