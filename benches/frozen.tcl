# usage: tclsh benches/frozen.tcl loop NPTS NSRC | span | noise (a signoff command bench: SIGNOFF_DIR,
# _HEADER, _NETLIST, _VDD and _TEMP set, _SEED in a mismatch sample; started in the project's root)
# Frozen ramp points in two passes of one deck. Pass 0 trims the ramp at the corner, runs it at its
# trim and writes every node's voltage at each point. Pass 1, once a point, holds the ramp's nodes at
# the point's levels with those voltages as nodesets, so that its operating points converge in a few
# Newton steps and on the ramp's own solution.
#   loop NPTS NSRC: benches/loop.sp at NPTS points spread evenly over the 100 us window, with the
#   resistive source (NSRC 1) and then the resonant element (NSRC 2); a source's figures are printed
#   only when every point gave them.
#   span: benches/span.sp at the start and the end of the 100 us window and, but in a mismatch
#   sample (whose row takes the 100 us window only), of the 50 us window.
#   noise: benches/noise.sp at the end of the 100 us window, then benches/lib/noise_post.tcl on its
#   files.
# A point whose operating point failed gives no figure, and the figures that do not need it stand.
set root [pwd]
set bench frozen
source [file join $root benches lib cmdbench.tcl]

set mode [lindex $argv 0]
if {!($mode in {span noise} && [llength $argv] == 1)
    && !($mode eq "loop" && [llength $argv] == 3 && [string is integer -strict [lindex $argv 1]]
         && [lindex $argv 1] >= 2 && [lindex $argv 2] in {1 2})} {
    fail "usage: tclsh benches/frozen.tcl loop NPTS NSRC | span | noise"
}
run_folder

set failed {}

# LOOP
if {$mode eq "loop"} {
    lassign [lrange $argv 1 2] npts nsrc
    lassign [ramp_pass loop.sp "" $npts] itr vpin points
    set sfxs [lrange {"" _bvd} 0 [expr {$nsrc - 1}]]
    set figs [dict create]
    foreach pt $points {
        set k [lindex $pt 0]
        set text [point_pass loop.sp "" $itr $pt -D nsrc=$nsrc]
        if {$text eq ""} { lappend failed $k; continue }
        foreach sfx $sfxs {
            set got {}
            foreach line [regexp -all -line -inline "^(?:ugf(?:_start)?${sfx}_mhz|pm${sfx}_deg|bw${sfx}_mhz) = \\S+\$" $text] {
                if {![regexp {^(\S+) = (\S+)$} $line -> name v] || ![string is double -strict $v]} {
                    fail "point $k: the line '$line' is garbled"
                }
                lappend got $name $v
            }
            dict set figs $k $sfx $got
        }
    }
    foreach sfx $sfxs {
        set all 1
        foreach pt $points {
            set k [lindex $pt 0]
            if {![dict exists $figs $k $sfx] || [llength [dict get $figs $k $sfx]] != 6} { set all 0 }
        }
        if {$all} {
            foreach pt $points {
                foreach {name v} [dict get $figs [lindex $pt 0] $sfx] { puts "$name = $v" }
            }
        } else {
            puts "frozen: a point or a figure of the [expr {$sfx eq {} ? {resistive} : {resonant}}] source is missing, so none of its figures is printed"
        }
    }
}

# SPAN
if {$mode eq "span"} {
    set wins {100 50}
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        puts "span: mismatch sample $env(SIGNOFF_SEED): the 100 us window only"
        set wins {100}
    }
    foreach win $wins {
        lassign [ramp_pass span.sp $win 2 -D win=$win] itr vpin points
        set zt {}
        foreach pt $points {
            set text [point_pass span.sp $win $itr $pt -D win=$win]
            if {$text eq ""} { lappend failed "[lindex $pt 0] ($win us)"; continue }
            set z [figure $text zt_ohm]
            lappend zt $z
            if {[lindex $pt 1] == 100} {
                set rend [figure $text rend_ohm]
                set rnet [figure $text rnet_ohm]
            }
        }
        if {[llength $zt] != 2} continue
        lassign $zt z0 z1
        puts [format "end: network %.4f kOhm at DC, R_END alone %.4f kOhm" [expr {$rnet/1e3}] [expr {$rend/1e3}]]
        puts "zt0_${win}_kohm = [expr {$z0/1e3}]"
        puts "zt100_${win}_kohm = [expr {$z1/1e3}]"
        puts "gend${win}_pct = [expr {100*($rend/$rnet - 1)}]"
        puts "span${win}_db = [expr {20*log10($z1/$z0)}]"
    }
}

# NOISE
if {$mode eq "noise"} {
    lassign [ramp_pass noise.sp "" 2] itr vpin points
    set text [point_pass noise.sp "" $itr [lindex $points 1]]
    if {$text eq ""} {
        lappend failed 2
    } else {
        foreach line [regexp -all -line -inline {^(?:zt_kohm = |in_pa = |noise taken at |spectrum: ).*$} $text] {
            puts $line
        }
        # the noise's contributors, as a deck bench's post script would read them
        if {[catch {exec tclsh [file join $root benches lib noise_post.tcl] $dir 2>@1} msg]} {
            fail "benches/lib/noise_post.tcl: $msg"
        }
        puts $msg
    }
}

# a point that was not held gives no figure: its rows read no value at this corner
if {[llength $failed]} {
    puts "frozen: the operating point of point(s) [join $failed {, }] failed: no figure of them"
}
