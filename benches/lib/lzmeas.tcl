# LUZIA measurement procedures: what the benches' post scripts compute from ngspice output.
# Product code; its tests are tests/test_lzmeas.tcl. Every procedure raises an error on input it
# cannot read, so a bench whose data are missing or garbled fails instead of printing a figure.

namespace eval lzmeas {
    namespace export read_wave cycle_amplitudes ripple_db
}

# Read an ngspice `wrdata` file of one vector: a line per sample, time then value.
# Returns a list of two lists {times values}. Times must rise strictly.
proc lzmeas::read_wave {path} {
    if {![file readable $path]} {
        error "lzmeas: cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set times {}
    set values {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]]} {
            error "lzmeas: $path line $n is not 'time value': $line"
        }
        lassign $fields t v
        if {[llength $times] && $t <= [lindex $times end]} {
            error "lzmeas: $path line $n: time does not rise ($t)"
        }
        lappend times $t
        lappend values $v
    }
    if {[llength $times] < 2} {
        error "lzmeas: $path holds fewer than two samples"
    }
    return [list $times $values]
}

# Amplitude of each whole period of frequency f0 that lies within [t0, t1]: half the peak-to-peak
# of the samples in [t0 + k/f0, t0 + (k+1)/f0). A period with fewer than 8 samples, or no whole
# period at all, is an error (the time step is too coarse for a peak to be read).
proc lzmeas::cycle_amplitudes {times values f0 t0 t1} {
    if {$f0 <= 0 || $t1 <= $t0} {
        error "lzmeas: bad window f0=$f0 t0=$t0 t1=$t1"
    }
    set period [expr {1.0 / $f0}]
    set ncyc [expr {int(floor(($t1 - $t0) / $period + 1e-9))}]
    if {$ncyc < 1} {
        error "lzmeas: no whole period between $t0 and $t1"
    }
    if {[lindex $times 0] > $t0 || [lindex $times end] < $t0 + $ncyc * $period} {
        error "lzmeas: the samples do not span $t0 to [expr {$t0 + $ncyc * $period}]"
    }
    set amps {}
    set i 0
    set n [llength $times]
    while {$i < $n && [lindex $times $i] < $t0} { incr i }
    for {set k 0} {$k < $ncyc} {incr k} {
        set tb [expr {$t0 + ($k + 1) * $period}]
        set count 0
        set vmax -Inf
        set vmin Inf
        while {$i < $n && [lindex $times $i] < $tb} {
            set v [lindex $values $i]
            if {$v > $vmax} { set vmax $v }
            if {$v < $vmin} { set vmin $v }
            incr count
            incr i
        }
        if {$count < 8} {
            error "lzmeas: period $k holds $count samples (at least 8 needed)"
        }
        lappend amps [expr {($vmax - $vmin) / 2.0}]
    }
    return $amps
}

# Envelope ripple: 20 log10 of the largest amplitude over the smallest, in dB.
proc lzmeas::ripple_db {amps} {
    if {[llength $amps] < 1} {
        error "lzmeas: no amplitudes"
    }
    set amax [tcl::mathfunc::max {*}$amps]
    set amin [tcl::mathfunc::min {*}$amps]
    if {$amin <= 0} {
        error "lzmeas: an amplitude is zero or negative ($amin)"
    }
    return [expr {20.0 * log10($amax / $amin)}]
}
