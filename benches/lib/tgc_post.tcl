# LUZIA tgc post script: the output envelope's ripple over the middle 90 % of the window.
# Reads, in $SIGNOFF_DIR (or the folder given as the first argument), tgc_window.txt
# ("tstart tw f0", written by benches/tgc.sp), tgc_nominal.txt and tgc_trimmed.txt (ngspice wrdata
# of v(out)). Prints ripple_db (nominal ITRIM) and trimmed_ripple_db (ITRIM trimmed at the corner).
# Any file missing or garbled: a message on stderr and exit 1, with no figure for that file.
source [file join [file dirname [info script]] lzmeas.tcl]

set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
set status 0
if {[catch {
    set f [open [file join $dir tgc_window.txt] r]
    lassign [regexp -all -inline {\S+} [read $f]] tstart tw f0
    close $f
    foreach x [list $tstart $tw $f0] {
        if {![string is double -strict $x]} { error "tgc_window.txt is not 'tstart tw f0'" }
    }
} msg]} {
    puts stderr "tgc_post: $msg"
    exit 1
}
set t0 [expr {$tstart + 0.05 * $tw}]
set t1 [expr {$tstart + 0.95 * $tw}]
foreach {file name} {tgc_nominal.txt ripple_db tgc_trimmed.txt trimmed_ripple_db} {
    if {[catch {
        lassign [lzmeas::read_wave [file join $dir $file]] times values
        set amps [lzmeas::cycle_amplitudes $times $values $f0 $t0 $t1]
        set r [lzmeas::ripple_db $amps]
        set amax [tcl::mathfunc::max {*}$amps]
        set amin [tcl::mathfunc::min {*}$amps]
        puts [format "%s: %d periods, envelope %.2f to %.2f mV" $file [llength $amps] \
                  [expr {$amin * 1e3}] [expr {$amax * 1e3}]]
        puts [format "%s = %.4f" $name $r]
    } msg]} {
        puts stderr "tgc_post: $file: $msg"
        set status 1
    }
}
exit $status
