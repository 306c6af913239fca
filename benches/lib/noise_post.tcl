# LUZIA noise post script: the five largest noise contributors at 3 MHz (the point nearest it),
# input-referred.
# Reads noise_contrib.raw (the noise bench's noise1 plot, ascii) in $SIGNOFF_DIR or the folder given
# as the first argument. Prints one line a contributor; a missing or garbled file: exit 1.
source [file join [file dirname [info script]] lzmeas.tcl]

set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
if {[catch {
    set data [lzmeas::read_raw_ascii [file join $dir noise_contrib.raw]]
    if {![dict exists $data frequency]} { error "no frequency vector" }
    # the point nearest 3 MHz
    set p 0
    set k 0
    foreach f [dict get $data frequency] {
        if {abs($f - 3e6) < abs([lindex [dict get $data frequency] $p] - 3e6)} { set p $k }
        incr k
    }
    set rows [lzmeas::noise_contributors $data $p]
    set k 0
    foreach row [lrange $rows 0 4] {
        lassign $row name density share
        puts [format "noise contributor %d: %s %.3f pA/rtHz (%.1f %% of the power)" \
                  [incr k] $name [expr {$density * 1e12}] [expr {$share * 100}]]
    }
} msg]} {
    puts stderr "noise_post: $msg"
    exit 1
}
