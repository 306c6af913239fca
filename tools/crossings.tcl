# Crossing runs: each block's shortest bench at the crossings the specification's ranges allow,
# outside CI. Usage: tclsh tools/crossings.tcl OUTDIR BENCH ... (run from the project's root after
# make netlists). A bench carries exactly one of each corner line below, or includes corner.inc,
# which is written for it (the core's benches); a bench that does neither, or an ngspice run that
# fails, is reported as such and the script exits 1 at the end.
# Writes OUTDIR/CROSSING/BENCH/{run.sp,run.log} and OUTDIR/summary.txt (figures as printed).

# CROSSINGS
# the core's benches also take the channel's VCM, which the input stage sets by process and
# temperature (0.385 V at ss 0 C, 0.250 V at ff 85 C; headroom bench, schematic)
# name          process passives vdd  temp  vcm
set crossings {
    slow_cold       ss  typ  1.08  0     0.385
    fast_hot_low    ff  typ  1.08  85    0.250
    slow_low_rc     ss  bcs  1.08  0     0.385
    fast_high_rc    ff  wcs  1.32  85    0.250
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/crossings.tcl OUTDIR BENCH ..."
    exit 2
}
set out [lindex $argv 0]
set benches [lrange $argv 1 end]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set netlists [glob -nocomplain build/netlist/*.spice]
if {![llength $netlists]} { puts stderr "crossings: no netlists in build/netlist (make netlists)"; exit 1 }
file mkdir $out
set summary [open [file join $out summary.txt] w]
set status 0

# Replace the one line matching RE by NEW; an absent or repeated line is an error.
proc swap {text re new what bench} {
    set n [regexp -all -line -- $re $text]
    if {$n != 1} { error "$bench: $n lines of $what, 1 expected" }
    regsub -line -- $re $text $new text
    return $text
}

foreach {name mos pass vdd temp vcm} $crossings {
    foreach bench $benches {
        set tag [file rootname [file tail $bench]]
        set dir [file join $out $name $tag]
        file mkdir $dir
        if {[catch {
            set f [open $bench r]; set text [read $f]; close $f
            set text [string map [list {$PDK_ROOT} $pdk] $text]
            if {[regexp -line {^\.include corner\.inc$} $text]} {
                set m $pdk/ihp-sg13g2/libs.tech/ngspice/models
                set g [open [file join $dir corner.inc] w]
                puts $g ".lib $m/cornerMOSlv.lib mos_$mos\n.lib $m/cornerRES.lib res_$pass\n.lib $m/cornerCAP.lib cap_$pass"
                puts $g ".temp $temp\n.param vdd=$vdd vcm=$vcm"
                close $g
            } else {
                set text [swap $text {^(\.lib \S+cornerMOSlv\.lib) mos_tt$} "\\1 mos_$mos" "mos_tt" $tag]
                set text [swap $text {^(\.lib \S+cornerRES\.lib) res_typ$} "\\1 res_$pass" "res_typ" $tag]
                set text [swap $text {^(\.lib \S+cornerCAP\.lib) cap_typ$} "\\1 cap_$pass" "cap_typ" $tag]
                set text [swap $text {^\.temp \S+$} ".temp $temp" ".temp" $tag]
                set text [swap $text {^(\.param .*\m)vdd=[0-9.]+} "\\1vdd=$vdd" ".param vdd=" $tag]
            }
            set g [open [file join $dir run.sp] w]; puts -nonewline $g $text; close $g
            foreach n $netlists { file copy -force $n $dir }
            file copy -force benches/blocks/.spiceinit $dir
            set code [catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"}]
            set g [open [file join $dir run.log] r]; set log [read $g]; close $g
            if {$code || [regexp -nocase -line {^(error|.*fatal)} $log]} { error "ngspice failed (see $dir/run.log)" }
            set figures [regexp -all -inline -line {^.*\m[A-Za-z_][A-Za-z0-9_.()\[\]@]* += +\S+\s*$|^ROW .*$} $log]
            puts $summary "== $name ($mos, passives $pass, $vdd V, $temp C) $tag: ran"
            foreach line $figures { puts $summary "   [string trim $line]" }
        } msg]} {
            puts $summary "== $name ($mos, passives $pass, $vdd V, $temp C) $tag: FAILED: $msg"
            set status 1
        }
        flush $summary
    }
}
close $summary
puts "crossings: summary in [file join $out summary.txt]"
exit $status
