# LUZIA tgc post script: the output envelope over the middle 90 % of the window.
# Reads, in $SIGNOFF_DIR (or the folder given as the first argument), tgc_window.txt
# ("tstart tw f0 videal", written by benches/tgc.sp: videal is the echo's peak current times the
# ideal 0.5 kOhm start), tgc_nominal.txt and tgc_trimmed.txt (ngspice wrdata of v(out)).
# Prints, nominal ITRIM then ITRIM trimmed at the corner: ripple_db and trimmed_ripple_db (the
# envelope's max over min) and gain_err_db and trimmed_gain_err_db (the envelope's worst signed
# deviation from videal, the gain law's absolute error on transistors).
# Any file missing or garbled: a message on stderr and exit 1, with no figure for that file.
source [file join [file dirname [info script]] lzmeas.tcl]

set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
set status 0
if {[catch {
    set f [open [file join $dir tgc_window.txt] r]
    set fields [regexp -all -inline {\S+} [read $f]]
    close $f
    lassign $fields tstart tw f0 videal
    if {[llength $fields] != 4} { error "tgc_window.txt is not 'tstart tw f0 videal'" }
    foreach x $fields {
        if {![string is double -strict $x]} { error "tgc_window.txt is not 'tstart tw f0 videal'" }
    }
} msg]} {
    puts stderr "tgc_post: $msg"
    exit 1
}
set t0 [expr {$tstart + 0.05 * $tw}]
set t1 [expr {$tstart + 0.95 * $tw}]
foreach {file name ename} {tgc_nominal.txt ripple_db gain_err_db tgc_trimmed.txt trimmed_ripple_db trimmed_gain_err_db} {
    if {[catch {
        lassign [lzmeas::read_wave [file join $dir $file]] times values
        set amps [lzmeas::cycle_amplitudes $times $values $f0 $t0 $t1]
        set r [lzmeas::ripple_db $amps]
        set e [lzmeas::worst_error_db $amps $videal]
        set amax [tcl::mathfunc::max {*}$amps]
        set amin [tcl::mathfunc::min {*}$amps]
        puts [format "%s: %d periods, envelope %.2f to %.2f mV" $file [llength $amps] \
                  [expr {$amin * 1e3}] [expr {$amax * 1e3}]]
        puts [format "%s = %.4f" $name $r]
        puts [format "%s = %.4f" $ename $e]
    } msg]} {
        puts stderr "tgc_post: $file: $msg"
        set status 1
    }
}
exit $status
