# Tests of scripts/ramppoints.tcl and scripts/gainerr.tcl.
# Run: tclsh tests/test_scripts.tcl. Prints 'N passed, N failed'; exits 1 on any failure.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts ramppoints.tcl]
source [file join $root scripts gainerr.tcl]
set cases [file join $here cases]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc near_list {as bs tol} {
    if {[llength $as] != [llength $bs]} { return 0 }
    foreach a $as b $bs { if {![near $a $b $tol]} { return 0 } }
    return 1
}

# |Zt| of the ideal 0.5 to 50 kOhm line over [tstart, tstart + tw], sampled every tw/n from
# tstart - 0.1 tw to tstart + 1.1 tw, times 10^(err/20) where err (dB) is the command
# prefix called with the share of the window (0 to 1).
proc zt_table {tstart tw n {err {}}} {
    set times {}
    set zt {}
    for {set i [expr {-$n / 10}]} {$i <= $n + $n / 10} {incr i} {
        set share [expr {double($i) / $n}]
        set t [expr {$tstart + $share * $tw}]
        set db [expr {20 * log10(500.0) + 40.0 * $share}]
        if {$err ne {}} { set db [expr {$db + [{*}$err $share]}] }
        lappend times $t
        lappend zt [expr {pow(10, $db / 20)}]
    }
    list $times $zt
}
# a triangle bump of height (dB) and half-width (share) at a share of the window
proc bump {center height width share} {
    expr {$height * max(0.0, 1 - abs($share - $center) / $width)}
}
proc bumps {list share} {
    set sum 0.0
    foreach {center height} $list { set sum [expr {$sum + [bump $center $height 0.01 $share]}] }
    return $sum
}
proc offset {db share} { return $db }
proc write_table {path table} {
    lassign $table times values
    set f [open $path w]
    foreach t $times v $values { puts $f [format " %.9e  %.9e " $t $v] }
    close $f
}

# ---- ramp points ----
test instants-known {the five points of a 100 us window starting at 5 us} -body {
    near_list [ramppoints::instants 5e-6 100e-6] {5e-6 30e-6 55e-6 80e-6 105e-6} 1e-15
} -result 1

test instants-swapped {tstart and tw swapped give other points, not the same} -body {
    near_list [ramppoints::instants 100e-6 5e-6] {100e-6 101.25e-6 102.5e-6 103.75e-6 105e-6} 1e-15
} -result 1

test instants-bad {a window that is zero, negative or not a number is an error} -body {
    list [catch {ramppoints::instants 5e-6 0}] [catch {ramppoints::instants 5e-6 -1e-6}] \
        [catch {ramppoints::instants 5e-6 abc}] [catch {ramppoints::instants x 1e-6}]
} -result {1 1 1 1}

# ramp_wave.txt: two vectors (time value time value), the first 1.0 0.9 0.7 0.3 0.2 at
# 0 10 20 40 110 us, the second 0.6 throughout
test table-first-pair {read_table keeps the first two columns of a wrdata file} -body {
    lassign [ramppoints::read_table [file join $cases ramp_wave.txt]] t v
    list [near_list $t {0 10e-6 20e-6 40e-6 110e-6} 1e-15] [near_list $v {1.0 0.9 0.7 0.3 0.2} 1e-12]
} -result {1 1}

test sample-known {the ramp points of the table, interpolated between unequal steps} -body {
    lassign [ramppoints::read_table [file join $cases ramp_wave.txt]] t v
    near_list [ramppoints::sample $t $v [ramppoints::instants 5e-6 100e-6]] \
        [list 0.95 0.5 [expr {0.3 - 0.1 * 15 / 70.0}] [expr {0.3 - 0.1 * 40 / 70.0}] \
             [expr {0.3 - 0.1 * 65 / 70.0}]] 1e-12
} -result 1

test sample-ends {the table's first and last instants are inside it} -body {
    ramppoints::sample {0 1 2} {4 5 7} {0 2 1.5}
} -result {4.0 7.0 6.0}

test sample-outside {an instant before or after the table is an error} -body {
    list [catch {ramppoints::sample {0 1 2} {4 5 7} {-0.1}} m1] [string match *outside* $m1] \
        [catch {ramppoints::sample {0 1 2} {4 5 7} {1 2.001}} m2] [string match *outside* $m2]
} -result {1 1 1 1}

test table-missing {a missing file is an error} -body {
    ramppoints::read_table [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*cannot read*}

test table-empty {an empty file is an error} -body {
    set dir [makeDirectory empty]
    close [open [file join $dir empty.txt] w]
    ramppoints::read_table [file join $dir empty.txt]
} -returnCodes error -match glob -result {*fewer than two samples*}

test table-garbled {a field that is not a number is an error} -body {
    ramppoints::read_table [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result {*line 3: 'four' is not a number*}

test table-backwards {times that do not increase are an error} -body {
    ramppoints::read_table [file join $cases backwards_wave.txt]
} -returnCodes error -match glob -result {*line 3: time does not increase*}

test table-one-column {a line of one column is an error} -body {
    set dir [makeDirectory onecol]
    set f [open [file join $dir w.txt] w]
    puts $f " 0.0 1.0\n 1e-9\n 2e-9 1.1"
    close $f
    ramppoints::read_table [file join $dir w.txt]
} -returnCodes error -match glob -result {*line 2 holds fewer than two columns*}

test frozen-known {frozen_zt reads the five shares, ignoring other shares and names} -body {
    ramppoints::frozen_zt [file join $cases frozen_zt_log.txt]
} -result {0 5.012e-01 25 1.604e+00 50 4.950e+00 75 1.566e+01 100 4.911e+01}

test frozen-missing-share {a log without one share is an error naming it} -body {
    ramppoints::frozen_zt [file join $cases frozen_zt_missing_log.txt]
} -returnCodes error -match glob -result {*no zt_p75_kohm*}

test frozen-nan {a share that is not a number is an error} -body {
    ramppoints::frozen_zt [file join $cases frozen_zt_nan_log.txt]
} -returnCodes error -match glob -result {*zt_p50_kohm is not a positive number*}

test frozen-missing-file {a missing log is an error} -body {
    ramppoints::frozen_zt [file join $cases no_such.log]
} -returnCodes error -match glob -result {*cannot read*}

test ramppoints-command {the command line prints the five points, and fails on a missing file} -body {
    set out [exec tclsh [file join $root scripts ramppoints.tcl] [file join $cases ramp_wave.txt] 5e-6 100e-6]
    set code [catch {exec tclsh [file join $root scripts ramppoints.tcl] \
                         [file join $cases no_such_wave.txt] 5e-6 100e-6} message]
    list [regexp {^v_p0 = 0.95\nv_p25 = 0.5\nv_p50 = 0.278571\nv_p75 = 0.242857\nv_p100 = 0.207143$} $out] \
        $code [string match *v_p* $message]
} -result {1 1 0}

# ---- gain error ----
test line-known {the line runs 53.98 dB at the start, 73.98 at 50 % and 93.98 at the end} -body {
    list [near [gainerr::line_db 5e-6 5e-6 100e-6] 53.9794 1e-4] \
        [near [gainerr::line_db 55e-6 5e-6 100e-6] 73.9794 1e-4] \
        [near [gainerr::line_db 105e-6 5e-6 100e-6] 93.9794 1e-4] \
        [near [gainerr::line_db 30e-6 5e-6 50e-6 1000.0 10e3] 70.0 1e-9]
} -result {1 1 1 1}

test exact-line {an exact exponential |Zt| gives 0 dB} -body {
    lassign [zt_table 5e-6 100e-6 200] t z
    lassign [gainerr::worst_db $t $z 5e-6 100e-6] worst max min
    list [near $worst 0 1e-9] [near $max 0 1e-9] [near $min 0 1e-9]
} -result {1 1 1}

test offset-plus {a line 1 dB above gives +1 dB} -body {
    lassign [zt_table 5e-6 100e-6 200 {offset 1.0}] t z
    lassign [gainerr::worst_db $t $z 5e-6 100e-6] worst max min
    list [near $worst 1 1e-9] [near $max 1 1e-9] [near $min 1 1e-9]
} -result {1 1 1}

test offset-minus {a line 1 dB below gives -1 dB} -body {
    lassign [zt_table 5e-6 100e-6 200 {offset -1.0}] t z
    near [lindex [gainerr::worst_db $t $z 5e-6 100e-6] 0] -1 1e-9
} -result 1

test bump-middle {a bump of -2 dB at 50 % gives -2 dB, and 0 dB at most} -body {
    lassign [zt_table 5e-6 100e-6 200 {bumps {0.5 -2.0}}] t z
    lassign [gainerr::worst_db $t $z 5e-6 100e-6] worst max min
    list [near $worst -2 1e-9] [near $max 0 1e-9] [near $min -2 1e-9]
} -result {1 1 1}

test bump-edge {a bump at 2 % of the window is ignored, at 10 % or 90 % it is not} -body {
    set out {}
    foreach center {0.02 0.98 0.10 0.90} {
        lassign [zt_table 5e-6 100e-6 200 [list bumps [list $center 3.0]]] t z
        lappend out [format %.6f [lindex [gainerr::worst_db $t $z 5e-6 100e-6] 0]]
    }
    return $out
} -result {0.000000 0.000000 3.000000 3.000000}

test worst-both-orders {the larger of +1.5 and -1 dB is picked, in either order and either sign} -body {
    set out {}
    foreach pair {{0.3 1.5 0.7 -1.0} {0.3 -1.0 0.7 1.5} {0.3 -1.5 0.7 1.0} {0.3 1.0 0.7 -1.5}} {
        lassign [zt_table 5e-6 100e-6 200 [list bumps $pair]] t z
        lappend out [lmap x [gainerr::worst_db $t $z 5e-6 100e-6] {format %.3f $x}]
    }
    return $out
} -result {{1.500 1.500 -1.000} {1.500 1.500 -1.000} {-1.500 1.000 -1.500} {-1.500 1.000 -1.500}}

test window-50 {the 50 us window: the same law over half the time reads 0 dB, the 100 us line does not} -body {
    lassign [zt_table 5e-6 50e-6 200] t z
    # against the 100 us line at 5 % of it (10 % of the table) the law is 2 dB high, at 95 % off the table
    list [near [lindex [gainerr::worst_db $t $z 5e-6 50e-6] 0] 0 1e-9] \
        [catch {gainerr::worst_db $t $z 5e-6 100e-6} message] [string match *span* $message]
} -result {1 1 1}

test swapped-args {tstart and tw swapped read the law's end against a 5 us line: 36.10 dB} -body {
    # span 100.25 to 104.75 us: at 100.25 us |Zt| is 500 x 100^0.9525, the line 500 x 100^0.05
    lassign [zt_table 5e-6 100e-6 200] t z
    lassign [gainerr::worst_db $t $z 100e-6 5e-6] worst
    near $worst [expr {40 * (0.9525 - 0.05)}] 0.01
} -result 1

test start-end-levels {other start and end levels move the line: 1 to 10 kOhm reads -6.02 dB at the start} -body {
    lassign [zt_table 5e-6 100e-6 200] t z
    # the 0.5 to 50 kOhm law against 1 to 10 kOhm: -6.02 dB at 5 %, +13.98 dB at 95 %
    lassign [gainerr::worst_db $t $z 5e-6 100e-6 1000.0 10e3] worst max min
    list [near $max [expr {-6.0206 + 20 * 0.95}] 1e-3] [near $min [expr {-6.0206 + 20 * 0.05}] 1e-3] \
        [near $worst $max 1e-12]
} -result {1 1 1}

test coarse-samples {samples between the grid points: the span's ends are interpolated} -body {
    # a 1 dB offset sampled every 20 % of the window still reads +1 at 5 % and 95 %
    lassign [zt_table 5e-6 100e-6 5 {offset 1.0}] t z
    lassign [gainerr::worst_db $t $z 5e-6 100e-6] worst max min
    list [expr {$max > 1}] [near $min 1 1e-9]
} -result {1 1}

test errors {unequal lengths, too few samples, a zt of 0, < 0, text or NaN, backwards times and tw <= 0 are errors} -body {
    lassign [zt_table 5e-6 100e-6 200] t z
    set zbad [lreplace $z 50 50 0.0]
    set zneg [lreplace $z 50 50 -3.0]
    set ztext [lreplace $z 50 50 abc]
    set znan [lreplace $z 50 50 nan]
    set tback [lreplace $t 60 60 [lindex $t 58]]
    set out {}
    foreach call [list \
        [list gainerr::worst_db [lrange $t 0 end-1] $z 5e-6 100e-6] \
        [list gainerr::worst_db {0 1e-3} {500 50e3} 5e-6 100e-6] \
        [list gainerr::worst_db $t $zbad 5e-6 100e-6] \
        [list gainerr::worst_db $t $zneg 5e-6 100e-6] \
        [list gainerr::worst_db $t $ztext 5e-6 100e-6] \
        [list gainerr::worst_db $t $znan 5e-6 100e-6] \
        [list gainerr::worst_db $tback $z 5e-6 100e-6] \
        [list gainerr::worst_db $t $z 5e-6 0] \
        [list gainerr::worst_db $t $z 5e-6 -100e-6]] {
        lappend out [catch $call]
    }
    return $out
} -result {1 1 1 1 1 1 1 1 1}

test gainerr-command {the command line prints the three figures, and fails on a garbled file} -body {
    set dir [makeDirectory ge]
    write_table [file join $dir zt.txt] [zt_table 5e-6 100e-6 200 {bumps {0.4 -1.25 0.6 0.5}}]
    set out [exec tclsh [file join $root scripts gainerr.tcl] [file join $dir zt.txt] 5e-6 100e-6]
    set code [catch {exec tclsh [file join $root scripts gainerr.tcl] \
                         [file join $cases garbled_wave.txt] 5e-6 100e-6} message]
    list $out $code [string match *err_db* $message]
} -result {{err_db = -1.250
err_max_db = 0.500
err_min_db = -1.250} 1 0}

finish_tests
