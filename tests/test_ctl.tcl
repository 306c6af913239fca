# Tests of the benches' ngspice control snippets (benches/lib/*.ctl) on circuits whose answer is
# known: each case deck in tests/cases/ has its snippet inlined here as signoff inlines it, its
# .param line set by the test, and runs in ngspice. Run: tclsh tests/test_ctl.tcl.
# Prints 'N passed, N failed'; exits 1 on any failure.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# runs go to a fresh temporary folder, removed at the end
set tmp [test_tmpdir ctl]

# Write CASE with its .param line replaced by PARAMS and every '.include $ROOT/X' line replaced by
# the file X (as signoff does), run ngspice in a fresh folder and return what it printed.
proc run_case {case params} {
    set f [open [file join $::here cases $case] r]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach line $lines {
        if {[regexp {^\.param } $line] && $params ne ""} {
            lappend out ".param $params"
        } elseif {[regexp {^\.include \$ROOT/(\S+)$} $line -> rel]} {
            set g [open [file join $::root $rel] r]; lappend out [string trimright [read $g]]; close $g
        } else {
            lappend out $line
        }
    }
    set dir [makeDirectory run_[clock clicks]]
    set deck [file join $dir case.sp]
    set g [open $deck w]; puts $g [join $out \n]; close $g
    set code [catch {exec sh -c "cd '$dir' && ngspice -b case.sp 2>&1"} log]
    return $log
}
proc fig {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> v] || ![string is double -strict $v]} {
        error "no figure $name in:\n$log"
    }
    return $v
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc db {x} { expr {20.0 * log10($x)} }

# ---- dft.ctl: harmonics of a known signal ----
foreach {name a2 a3} {hd2-larger 0.005 0.001  hd3-larger 0.001 0.005  hd3-doubled 0.005 0.002} {
    test dft-$name "harmonics read back: a2 = $a2, a3 = $a3 on a1 = 0.1" -body {
        set log [run_case dft_case.sp "a1=0.1 a2=$a2 a3=$a3 p2=0.4 p3=1.1 dc=0.4"]
        list [near [fig $log a1] 0.1 1e-4] \
            [near [db [expr {[fig $log a2] / [fig $log a1]}]] [db [expr {$a2 / 0.1}]] 0.05] \
            [near [db [expr {[fig $log a3] / [fig $log a1]}]] [db [expr {$a3 / 0.1}]] 0.05] \
            [fig $log npts]
    } -result {1 1 1 2000}
}

# ---- loopgain.ctl: margin of a loop known in closed form ----
proc expected_pm {a0 c1 c2 ro rl rf1 rf2} {
    set k [expr {double($rf2) / ($rf1 + $rf2)}]
    set yl [expr {1.0 / $rl + 1.0 / ($rf1 + $rf2)}]
    set t0 [expr {$a0 * $k / (1.0 + $ro * $yl)}]
    set f1 [expr {1.0 / (2 * acos(-1) * 1e3 * $c1)}]
    set f2 [expr {1.0 / (2 * acos(-1) * 1e3 * $c2)}]
    set lo 1e3; set hi 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        set m [expr {$t0 / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2))}]
        if {$m > 1} { set lo $f } else { set hi $f }
    }
    set ph [expr {-(atan($f / $f1) + atan($f / $f2)) * 180 / acos(-1)}]
    list [expr {180 + $ph}] [expr {$f / 1e6}]
}
foreach {name ro} {loaded 100 stiff 0.1} {
    test loopgain-$name "margin and crossover of a two-pole loop, driver output resistance $ro Ohm" -body {
        lassign [expected_pm 1000 1.59e-9 10.6e-12 $ro 1000 9000 1000] pm fu
        set log [run_case loopgain_case.sp "a0=1000 c1=1.59n c2=10.6p ro=$ro rl=1k rf1=9k rf2=1k"]
        list [near [fig $log pm_deg] $pm 0.3] [near [fig $log ugf_mhz] $fu [expr {0.01 * $fu}]]
    } -result {1 1}
}
test loopgain-loading-matters {the loaded case's margin differs from the stiff one by more than the tolerance} -body {
    set a [lindex [expected_pm 1000 1.59e-9 10.6e-12 100 1000 9000 1000] 0]
    set b [lindex [expected_pm 1000 1.59e-9 10.6e-12 0.1 1000 9000 1000] 0]
    expr {abs($a - $b) > 1.0}
} -result 1

test loopgain-never-crosses {a loop whose gain stays below 1 prints no margin} -body {
    set log [run_case loopgain_case.sp "a0=5 c1=1.59n c2=10.6p ro=0.1 rl=1k rf1=9k rf2=1k"]
    list [fig $log lgok] [regexp -line {^pm_deg = } $log] [regexp -line {^ugf_mhz = } $log]
} -result {0 0 0}

# ---- hold.ctl: leaking nodes held at the voltages found ----
test hold-leak {four nodes leaking up to 0.4 nA sit within 0.1 mV of their targets} -body {
    set log [run_case hold_case.sp "leak=0.4n rpull=1e15"]
    regexp -line {^held = (\S+) (\S+) (\S+) (\S+)$} $log -> d1 d2 d3 dd
    list [near $d1 0.9 1e-4] [near $d2 0.7 1e-4] [near $d3 0.61 1e-4] [near $dd 0.43 1e-4] \
        [near [fig $log hold_na] 0.4 0.01]
} -result {1 1 1 1 1}

# VG1 pulled to 0.3 V through 1 MOhm: the hold keeps it at 0.9 V and carries the clamp's
# 0.6 uA besides the 0.4 nA leak, which hold_na reports
test hold-clamp {a node clamped through 1 MOhm is held at its target and its hold carries the clamp} -body {
    set log [run_case hold_case.sp "leak=0.4n rpull=1meg"]
    regexp -line {^held = (\S+) } $log -> d1
    list [near $d1 0.9 1e-4] [near [fig $log hold_na] 600.4 1]
} -result {1 1}

# ---- trim.ctl: the last of three ramps lands on its end level VEND at the window's end ----
# Ramps of 4 pF from 0.906 V to VEND = 0.61 V; a sink k x I(pin) takes (0.296 x 4 pF)/(k I) to get
# there. k = 0.012 at ~0.999 uA in the pin reaches VEND in 98.8 us, k = 0.010 in 118.5 us.
foreach {name k1 k2 k3} {third-last 0.04 0.012 0.010  second-last 0.04 0.010 0.012  first-last 0.010 0.04 0.012} {
    test trim-$name "after the trim the latest gate reaches VEND at 100 us (k = $k1 $k2 $k3)" -body {
        set log [run_case trim_case.sp "k1=$k1 k2=$k2 k3=$k3"]
        list [fig $log trimok] [near [fig $log tend_us] 100 0.5] \
            [near [fig $log itrim100_ua] [expr {0.29600 * 4e-12 / (0.010 * 100e-6) * 1e6 + 0.02}] 0.02]
    } -result {1 1 1}
}
test trim-out-of-range {a ramp that needs more than 1.4 uA is refused} -body {
    set log [run_case trim_case.sp "k1=0.04 k2=0.012 k3=0.005"]
    fig $log trimok
} -result 0

test hold-op-failed {a frozen point whose operating point fails gives no held figure} -body {
    set log [run_case hold_opfail_case.sp "leak=0.4n rpull=1e15"]
    list [regexp -line {^held = } $log] [string match "*no figure of it is printed*" $log]
} -result {0 1}

# ---- tranok.ctl: a transient judged against its stop time ----
foreach {name stop result} {reached 1 1  short 2 0} {
    test tranok-$name "a transient run to 1 us against a stop time of $stop us" -body {
        fig [run_case tranok_case.sp "tstop_us=$stop"] tranok
    } -result $result
}

finish_tests {file delete -force $tmp}
