# LUZIA measurement procedures: what the benches' post scripts compute from ngspice output.
# Product code; its tests are tests/test_lzmeas.tcl. Every procedure raises an error on input it
# cannot read, so a bench whose data are missing or garbled fails instead of printing a figure.

namespace eval lzmeas {
    namespace export read_wave cycle_amplitudes ripple_db worst_error_db read_raw_ascii noise_contributors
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

# Gain error: 20 log10 of each amplitude over the ideal level; returns the error of largest
# magnitude, with its sign (negative: below the ideal line).
proc lzmeas::worst_error_db {amps ideal} {
    if {[llength $amps] < 1} {
        error "lzmeas: no amplitudes"
    }
    if {![string is double -strict $ideal] || $ideal <= 0} {
        error "lzmeas: the ideal level must be a positive number ($ideal)"
    }
    set worst 0.0
    foreach a $amps {
        if {$a <= 0} {
            error "lzmeas: an amplitude is zero or negative ($a)"
        }
        set e [expr {20.0 * log10($a / $ideal)}]
        if {abs($e) > abs($worst)} { set worst $e }
    }
    return $worst
}

# Read an ngspice ascii raw file (`set filetype=ascii` then `write`) of one plot.
# Returns a dict: vector name -> list of values, in the file's order of points.
proc lzmeas::read_raw_ascii {path} {
    if {![file readable $path]} {
        error "lzmeas: cannot read $path"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set nvar -1
    set npts -1
    set names {}
    set i 0
    set n [llength $lines]
    while {$i < $n} {
        set line [lindex $lines $i]
        incr i
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> v]} { set nvar $v }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> v]} { set npts $v }
        if {[string match "Variables:*" $line]} {
            for {set k 0} {$k < $nvar} {incr k} {
                set fields [regexp -all -inline {\S+} [lindex $lines $i]]
                incr i
                if {[llength $fields] < 2 || [lindex $fields 0] ne $k} {
                    error "lzmeas: $path: variable $k is not listed in order"
                }
                lappend names [lindex $fields 1]
            }
        }
        if {[string match "Values:*" $line]} break
    }
    if {$nvar < 1 || $npts < 1 || [llength $names] != $nvar} {
        error "lzmeas: $path: no header of variables and points"
    }
    set values {}
    while {$i < $n} {
        foreach x [regexp -all -inline {\S+} [lindex $lines $i]] { lappend values $x }
        incr i
    }
    if {[llength $values] != $npts * ($nvar + 1)} {
        error "lzmeas: $path: [llength $values] values where $npts points of $nvar vectors need [expr {$npts * ($nvar + 1)}]"
    }
    set data [dict create]
    foreach name $names { dict set data $name {} }
    for {set p 0} {$p < $npts} {incr p} {
        set base [expr {$p * ($nvar + 1)}]
        if {[lindex $values $base] ne $p} {
            error "lzmeas: $path: point $p is not numbered in order"
        }
        for {set k 0} {$k < $nvar} {incr k} {
            set x [lindex $values [expr {$base + 1 + $k}]]
            if {![string is double -strict $x]} {
                error "lzmeas: $path: value '$x' of [lindex $names $k] is not a number"
            }
            dict lappend data [lindex $names $k] $x
        }
    }
    return $data
}

# Noise contributors from ngspice's noise1 plot (noise run with ptspersum): each device's total
# output noise (a vector onoise_DEVICE; its generators onoise_DEVICE_GEN are left out) referred
# to the input by inoise_spectrum/onoise_spectrum at point P. Returns {name density share} lists,
# largest first; share is the device's part of the total noise power.
proc lzmeas::noise_contributors {data {p 0}} {
    foreach need {inoise_spectrum onoise_spectrum} {
        if {![dict exists $data $need]} { error "lzmeas: no vector $need" }
    }
    set ino [lindex [dict get $data inoise_spectrum] $p]
    set ono [lindex [dict get $data onoise_spectrum] $p]
    if {$ino eq "" || $ono eq "" || $ono <= 0} { error "lzmeas: no noise at point $p" }
    set ratio [expr {$ino / $ono}]
    set names [lsearch -all -inline -glob [dict keys $data] onoise_*]
    set devices {}
    foreach name $names {
        if {$name eq "onoise_spectrum"} continue
        set generator 0
        foreach other $names {
            if {$other ne $name && $other ne "onoise_spectrum" && [string first "${other}_" $name] == 0} {
                set generator 1
                break
            }
        }
        if {$generator} continue
        set v [lindex [dict get $data $name] $p]
        lappend devices [list [string range $name 7 end] [expr {$v * $ratio}] \
                             [expr {($v / $ono) ** 2}]]
    }
    if {![llength $devices]} { error "lzmeas: no device noise vectors (ptspersum not set?)" }
    return [lsort -real -decreasing -index 1 $devices]
}
