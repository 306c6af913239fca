# Tests of model/fit.tcl: the branch law's fit and the ramp's parameters that the model bench
# (benches/model.tcl) takes from lz_core.
# Run: tclsh tests/test_model.tcl. Prints 'N passed, N failed'; exits 1 on any failure.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
set ut 0.025865

# A gate falling at rate r (V/s) from vs after tstart until its knee vk, then a kick of depth dv
# within tkick; kk high until the knee, low after the kick.
proc gate {tstart vs r vk dv tkick {sign -1}} {
    set times {}; set vg {}; set kk {}
    set tknee [expr {$tstart + ($vs - $vk)/$r}]
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i*0.1e-6}]
        if {$t < $tstart} {
            set v $vs; set k 1.2
        } elseif {$t < $tknee} {
            set v [expr {$vs - $r*($t - $tstart)}]; set k 1.2
        } elseif {$t < $tknee + $tkick} {
            set x [expr {($t - $tknee)/$tkick}]
            set v [expr {$vk - $dv*$x}]; set k [expr {1.2*(1 - $x)}]
        } else {
            set v [expr {$vk - $dv}]; set k 0.0
        }
        lappend times $t; lappend vg $v; lappend kk $k
    }
    return [list $times $vg $kk]
}

test ekv-weak-slope {in weak inversion the law rises e-fold per n UT} -body {
    set g1 [fit::ekv 0.15 1e-4 0.55 1.3 0.0 $ut]
    set g2 [fit::ekv [expr {0.15 + 1.3*$ut}] 1e-4 0.55 1.3 0.0 $ut]
    near [expr {$g2/$g1}] [expr {exp(1)}] 0.01
} -result 1

test ekv-strong-line {in strong inversion the law is a line through the threshold, G0 / (2 n UT) a volt} -body {
    set g1 [fit::ekv 0.95 1e-4 0.55 1.3 0.0 $ut]
    set g2 [fit::ekv 1.05 1e-4 0.55 1.3 0.0 $ut]
    near [expr {($g2 - $g1)/0.1}] [expr {1e-4/(2*1.3*$ut)}] [expr {0.01*1e-4/(2*1.3*$ut)}]
} -result 1

test fit-known-law {a sweep made by the law gives its parameters back} -body {
    set vs {}; set gs {}
    for {set v 0.40} {$v <= 0.87} {set v [expr {$v + 0.005}]} {
        lappend vs $v; lappend gs [fit::ekv $v 1.7e-4 0.617 1.12 0.30 $ut]
    }
    lassign [fit::branch $vs $gs $ut] g0 vt n th worst
    list [near $g0 1.7e-4 2e-6] [near $vt 0.617 0.002] [near $n 1.12 0.01] [near $th 0.30 0.03] [expr {$worst < 0.02}]
} -result {1 1 1 1 1}

test fit-halved-branch {half the conductance halves g0 and leaves the threshold} -body {
    set vs {}; set gs {}
    for {set v 0.40} {$v <= 0.87} {set v [expr {$v + 0.005}]} {
        lappend vs $v; lappend gs [expr {0.5*[fit::ekv $v 1.7e-4 0.617 1.12 0.30 $ut]}]
    }
    lassign [fit::branch $vs $gs $ut] g0 vt
    list [near $g0 0.85e-4 1e-6] [near $vt 0.617 0.002]
} -result {1 1}

test fit-negative-conductance {a sweep with a negative conductance fails} -body {
    set vs {}; set gs {}
    for {set i 0} {$i < 20} {incr i} { lappend vs [expr {0.4 + 0.02*$i}]; lappend gs 1e-6 }
    lset gs 5 -1e-7
    fit::branch $vs $gs $ut
} -returnCodes error -match glob -result {*not positive*}

test fit-garbled {a sweep with a word in it fails} -body {
    set vs {}; set gs {}
    for {set i 0} {$i < 20} {incr i} { lappend vs [expr {0.4 + 0.02*$i}]; lappend gs 1e-6 }
    lset gs 3 nan2
    fit::branch $vs $gs $ut
} -returnCodes error -match glob -result {*not positive*}

test fit-short {fewer than 8 levels fail} -body {
    fit::branch {0.5 0.6 0.7} {1e-6 2e-6 3e-6} $ut
} -returnCodes error -match glob -result {*3 gate levels*}

test ramp-known {a gate of known start, rate, knee and kick gives them back} -body {
    lassign [gate 5e-6 0.84 11.5e3 0.495 0.23 1e-6] t vg kk
    set r [fit::ramp $t $vg $kk 5e-6 100e-6 1.2]
    list [near [dict get $r vs] 0.84 1e-4] [near [dict get $r rate] 11.5e3 10] \
        [near [dict get $r vk] [expr {0.495 - 11.5e3*0.05e-6}] 2e-3] [near [dict get $r vpre] 0.84 1e-6] [near [dict get $r vp] [expr {0.495 - 0.23*0.98}] 2e-3] \
        [near [dict get $r tk] [expr {0.93e-6}] 0.02e-6] [near [dict get $r tknee] [expr {(0.84 - 0.495)/11.5e3 + 0.05e-6}] 0.02e-6]
} -result {1 1 1 1 1 1 1}

test ramp-double-rate {twice the rate reads twice, and the knee comes at half the time} -body {
    lassign [gate 5e-6 0.84 23e3 0.495 0.23 1e-6] t vg kk
    set r [fit::ramp $t $vg $kk 5e-6 50e-6 1.2]
    list [near [dict get $r rate] 23e3 20] [near [dict get $r tknee] [expr {0.345/23e3 + 0.05e-6}] 0.02e-6]
} -result {1 1}

test ramp-rising {a gate that rises fails} -body {
    lassign [gate 5e-6 0.40 -5e3 0.80 0.1 1e-6] t vg kk
    set kk [lmap k $kk {expr {1.2}}]
    lset kk end-100 0.0
    fit::ramp $t $vg $kk 5e-6 100e-6 1.2
} -returnCodes error -match glob -result {*does not fall*}

test ramp-no-knee {a comparator that never flips fails} -body {
    lassign [gate 5e-6 0.84 3e3 0.10 0.05 1e-6] t vg kk
    set kk [lmap k $kk {expr {1.2}}]
    fit::ramp $t $vg $kk 5e-6 100e-6 1.2
} -returnCodes error -match glob -result {*never falls*}

test fall-time-order {the first of two crossings is taken, and a crossing before t0 is passed over} -body {
    set t {0 1 2 3 4 5 6}
    set v {1 0 1 1 0 1 1}
    list [fit::fall_time $t $v 0 0.5] [fit::fall_time $t $v 1.5 0.5]
} -result {0.5 3.5}

test value-at-past-end {a time past the wave's end fails} -body {
    fit::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*past the wave's end*}

finish_tests
