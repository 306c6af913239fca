# Tests of benches/lib/lzmeas.tcl, benches/lib/tgc_post.tcl (the echo envelope's ripple and gain
# error) and benches/lib/noise_post.tcl (noise contributors).
# Run: tclsh tests/test_lzmeas.tcl. Prints 'N passed, N failed'; exits 1 on any failure.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib lzmeas.tcl]
set cases [file join $here cases]

# A sine of frequency f0 whose amplitude runs linearly from a0 to a1 over [0, tend], offset dc,
# sampled n times a period.
proc sine {f0 a0 a1 tend dc n} {
    set times {}
    set values {}
    set dt [expr {1.0 / $f0 / $n}]
    set steps [expr {int(round($tend / $dt))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * $dt}]
        set a [expr {$a0 + ($a1 - $a0) * $t / $tend}]
        lappend times $t
        lappend values [expr {$dc + $a * sin(2 * acos(-1) * $f0 * $t + 0.3)}]
    }
    return [list $times $values]
}
proc write_wave {path wave} {
    lassign $wave times values
    set f [open $path w]
    foreach t $times v $values { puts $f [format " %.9e  %.9e " $t $v] }
    close $f
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

test flat-amplitude {a constant 50 mV sine on 0.4 V reads 50 mV in every period, 0 dB ripple} -body {
    lassign [sine 3e6 0.05 0.05 10e-6 0.4 200] t v
    set amps [lzmeas::cycle_amplitudes $t $v 3e6 1e-6 9e-6]
    list [llength $amps] [near [tcl::mathfunc::min {*}$amps] 0.05 2e-5] \
        [near [tcl::mathfunc::max {*}$amps] 0.05 2e-5] [near [lzmeas::ripple_db $amps] 0 0.005]
} -result {24 1 1 1}

# Amplitude 20 -> 40 mV over 30 periods: the first and last periods' mid-points stand at
# 20.33 and 39.67 mV, so the ripple reads 5.80 dB (a peak may sit half a period off: +-0.15 dB).
test doubling-rising {amplitude rising 2x over the window reads 5.8 dB} -body {
    lassign [sine 3e6 0.02 0.04 10e-6 0.4 200] t v
    set amps [lzmeas::cycle_amplitudes $t $v 3e6 0 10e-6]
    near [lzmeas::ripple_db $amps] [expr {20 * log10(0.039667 / 0.020333)}] 0.15
} -result 1

test doubling-falling {amplitude falling 2x reads the same 5.8 dB (values in the other order)} -body {
    lassign [sine 3e6 0.04 0.02 10e-6 0.4 200] t v
    set amps [lzmeas::cycle_amplitudes $t $v 3e6 0 10e-6]
    near [lzmeas::ripple_db $amps] [expr {20 * log10(0.039667 / 0.020333)}] 0.15
} -result 1

test ripple-order {ripple_db is max over min whatever the order} -body {
    list [near [lzmeas::ripple_db {0.1 0.01}] 20 1e-9] [near [lzmeas::ripple_db {0.01 0.1}] 20 1e-9]
} -result {1 1}

test window-middle {only periods inside the window count: a step outside it is not seen} -body {
    lassign [sine 3e6 0.05 0.05 10e-6 0.0 200] t v
    # triple the amplitude after 9 us, outside the window [1 us, 8 us]
    set v2 {}
    foreach ti $t vi $v { lappend v2 [expr {$ti > 9e-6 ? 3 * $vi : $vi}] }
    near [lzmeas::ripple_db [lzmeas::cycle_amplitudes $t $v2 3e6 1e-6 8e-6]] 0 0.005
} -result 1

test coarse-step {fewer than 8 samples a period is an error} -body {
    lassign [sine 3e6 0.05 0.05 10e-6 0.4 5] t v
    lzmeas::cycle_amplitudes $t $v 3e6 1e-6 9e-6
} -returnCodes error -match glob -result {*at least 8 needed*}

test short-data {a window beyond the samples is an error} -body {
    lassign [sine 3e6 0.05 0.05 5e-6 0.4 200] t v
    lzmeas::cycle_amplitudes $t $v 3e6 1e-6 9e-6
} -returnCodes error -match glob -result {*do not span*}

test error-known {amplitudes 40 and 60 mV against 50 mV: the worst is -1.94 dB} -body {
    near [lzmeas::worst_error_db {0.04 0.06} 0.05] [expr {20 * log10(0.8)}] 1e-9
} -result 1

test error-both-orders {the worst error is found whatever the order, with its sign} -body {
    list [near [lzmeas::worst_error_db {0.045 0.07} 0.05] [expr {20 * log10(1.4)}] 1e-9] \
        [near [lzmeas::worst_error_db {0.07 0.045} 0.05] [expr {20 * log10(1.4)}] 1e-9] \
        [near [lzmeas::worst_error_db {0.06 0.04} 0.05] [expr {20 * log10(0.8)}] 1e-9]
} -result {1 1 1}

test error-bad-ideal {an ideal level that is not a positive number is an error} -body {
    list [catch {lzmeas::worst_error_db {0.05} 0}] [catch {lzmeas::worst_error_db {0.05} abc}]
} -result {1 1}

test zero-amplitude {a period of zero amplitude is an error, not an infinite ripple} -body {
    lzmeas::ripple_db {0.05 0}
} -returnCodes error -match glob -result {*zero or negative*}

test missing-file {a missing file is an error} -body {
    lzmeas::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*cannot read*}

test garbled-file {a line that is not two numbers is an error} -body {
    lzmeas::read_wave [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result {*line 3 is not*}

test backwards-file {time that does not rise is an error} -body {
    lzmeas::read_wave [file join $cases backwards_wave.txt]
} -returnCodes error -match glob -result {*does not rise*}

test read-roundtrip {a written wave reads back sample for sample} -body {
    set dir [makeDirectory rt]
    set w [sine 3e6 0.05 0.05 1e-6 0.4 50]
    write_wave [file join $dir w.txt] $w
    lassign [lzmeas::read_wave [file join $dir w.txt]] t v
    list [llength $t] [near [lindex $v 7] [lindex $w 1 7] 1e-9]
} -result {151 1}

# The post script end to end: window file plus two waves.
proc post_case {dir trimmed} {
    set f [open [file join $dir tgc_window.txt] w]
    puts $f "5e-6 20e-6 3e6 0.05"
    close $f
    write_wave [file join $dir tgc_nominal.txt] [sine 3e6 0.05 0.10 26e-6 0.4 100]
    if {$trimmed} {
        write_wave [file join $dir tgc_trimmed.txt] [sine 3e6 0.05 0.05 26e-6 0.4 100]
    }
}
test post-both {the post script prints both figures from a known case} -body {
    set dir [makeDirectory post1]
    post_case $dir 1
    set out [exec tclsh [file join $root benches lib tgc_post.tcl] $dir]
    regexp {ripple_db = ([0-9.]+)} $out -> r
    regexp {trimmed_ripple_db = ([0-9.]+)} $out -> rt
    regexp {\ngain_err_db = ([-0-9.]+)} "\n$out" -> e
    regexp {trimmed_gain_err_db = ([-0-9.]+)} $out -> et
    # nominal: amplitude 0.05 -> 0.10 over 26 us; the middle 90 % (6 to 24 us) spans 0.0615 to 0.0962,
    # so the worst error against 50 mV is +5.68 dB (a peak may sit half a period off: +-0.1 dB)
    list [near $r [expr {20 * log10((0.05 + 0.05 * 24e-6 / 26e-6) / (0.05 + 0.05 * 6e-6 / 26e-6))}] 0.1] \
        [near $rt 0 0.01] [near $e [expr {20 * log10((0.05 + 0.05 * 24e-6 / 26e-6) / 0.05)}] 0.1] \
        [near $et 0 0.01]
} -result {1 1 1 1}

test post-missing {a missing trimmed wave fails the post script and prints no trimmed figure} -body {
    set dir [makeDirectory post2]
    post_case $dir 0
    set code [catch {exec tclsh [file join $root benches lib tgc_post.tcl] $dir} out]
    list $code [string match "*trimmed_ripple_db =*" $out] [string match "*\nripple_db =*" "\n$out"]
} -result {1 0 1}

test post-old-window {a window file without the ideal level fails the post script} -body {
    set dir [makeDirectory post4]
    post_case $dir 1
    set f [open [file join $dir tgc_window.txt] w]
    puts $f "5e-6 20e-6 3e6"
    close $f
    set code [catch {exec tclsh [file join $root benches lib tgc_post.tcl] $dir} out]
    list $code [string match "*ripple_db =*" $out]
} -result {1 0}

test post-bad-window {a window file without the frequency fails the post script} -body {
    set dir [makeDirectory post3]
    post_case $dir 1
    file copy -force [file join $cases tgc_window_short.txt] [file join $dir tgc_window.txt]
    catch {exec tclsh [file join $root benches lib tgc_post.tcl] $dir} out
} -result 1

# ---- noise contributors ----
# tests/cases/noise_two_resistors.txt: ngspice's noise1 plot (ptspersum 1) of a 1 V source through
# r1 = 1 kOhm into r2 = 2 kOhm to ground, output at their junction, 27 C, 1 MHz. Referred to the
# source, r1 gives sqrt(4 k T 1k) = 4.070 nV/rtHz and r2 half of sqrt(4 k T 2k), 2.878 nV/rtHz:
# shares 2/3 and 1/3 of the power.
proc raw_case {path pairs} {
    # an ascii raw file of one point: inoise, the named device totals (each with one generator
    # _thermal of the same value), onoise = the root of their summed squares, inoise = 1.5 onoise
    set sum 0.0
    foreach {n v} $pairs { set sum [expr {$sum + $v * $v}] }
    set ono [expr {sqrt($sum)}]
    set names [list frequency inoise_spectrum]
    set vals [list 1e6 [expr {1.5 * $ono}]]
    foreach {n v} $pairs { lappend names onoise_$n onoise_${n}_thermal; lappend vals $v $v }
    lappend names onoise_spectrum; lappend vals $ono
    set f [open $path w]
    puts $f "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real"
    puts $f "No. Variables: [llength $names]\nNo. Points: 1\nVariables:"
    set k 0
    foreach n $names { puts $f "\t$k\t$n\tvoltage-density"; incr k }
    puts $f "Values:\n 0\t[join $vals \n\t]"
    close $f
}
test noise-known {two resistors: r1 4.070 nV (2/3 of the power), then r2 2.878 nV} -body {
    set rows [lzmeas::noise_contributors [lzmeas::read_raw_ascii [file join $cases noise_two_resistors.txt]]]
    lassign [lindex $rows 0] n1 d1 s1
    lassign [lindex $rows 1] n2 d2 s2
    list [llength $rows] $n1 [near $d1 4.070e-9 0.005e-9] [near $s1 0.6667 0.001] \
        $n2 [near $d2 2.878e-9 0.005e-9] [near $s2 0.3333 0.001]
} -result {2 r1 1 1 r2 1 1}

test noise-order {the largest comes first whether it is listed first or last} -body {
    set dir [makeDirectory nz]
    raw_case [file join $dir a.raw] {ma 3e-9 mb 1e-9 mc 2e-9}
    raw_case [file join $dir b.raw] {mc 2e-9 mb 1e-9 ma 3e-9}
    set a [lzmeas::noise_contributors [lzmeas::read_raw_ascii [file join $dir a.raw]]]
    set b [lzmeas::noise_contributors [lzmeas::read_raw_ascii [file join $dir b.raw]]]
    list [lmap r $a {lindex $r 0}] [lmap r $b {lindex $r 0}] [near [lindex $a 0 1] 4.5e-9 1e-15]
} -result {{ma mc mb} {ma mc mb} 1}

test noise-garbled {a value that is not a number is an error} -body {
    set dir [makeDirectory nzg]
    set f [open [file join $cases noise_two_resistors.txt] r]; set text [read $f]; close $f
    set g [open [file join $dir noise_contrib.raw] w]
    puts -nonewline $g [string map {1.919262944820224e-09 1.9192629x4820224e-09} $text]
    close $g
    lzmeas::read_raw_ascii [file join $dir noise_contrib.raw]
} -returnCodes error -match glob -result {*is not a number*}

test noise-short {a file cut short is an error} -body {
    set dir [makeDirectory nzs]
    set f [open [file join $cases noise_two_resistors.txt] r]; set text [read $f]; close $f
    set g [open [file join $dir noise_contrib.raw] w]
    puts -nonewline $g [string range $text 0 end-30]
    close $g
    lzmeas::read_raw_ascii [file join $dir noise_contrib.raw]
} -returnCodes error -match glob -result {*values where*}

test noise-post {the post script prints the contributors, and fails on a missing file} -body {
    set dir [makeDirectory nzp]
    file copy [file join $cases noise_two_resistors.txt] [file join $dir noise_contrib.raw]
    set out [exec tclsh [file join $root benches lib noise_post.tcl] $dir]
    set code [catch {exec tclsh [file join $root benches lib noise_post.tcl] [makeDirectory nzq]}]
    list [regexp {noise contributor 1: r1 407[01]\.\d+ pA/rtHz \(66\.7 %} $out] [regexp {contributor 2: r2} $out] $code
} -result {1 1 1}

finish_tests
