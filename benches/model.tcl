# usage: tclsh benches/model.tcl (a signoff command bench: SIGNOFF_DIR, _HEADER, _NETLIST, _VDD,
# _TEMP and _SEED set; started in the project's root)
set root [pwd]
source [file join $root benches lib lzmeas.tcl]
source [file join $root model fit.tcl]
source [file join $root scripts gainerr.tcl]

set bench model
source [file join $root benches lib cmdbench.tcl]
set osdi [file join $root build osdi luzia_tgc.osdi]
if {![file exists $osdi]} { fail "$osdi is missing (make model)" }
run_folder $osdi

proc wave {name} {
    global dir
    return [lzmeas::read_wave [file join $dir $name.dat]]
}

# CORE PARAMETERS
set core [ngspice model_core.sp model_core.log]
set vcm [figure $core core_vcm]
set tstart 5e-6
set ut [expr {1.380649e-23*($temp + 273.15)/1.602176634e-19}]
set p [dict create vdd $vdd]
foreach k {1 2 3} {
    set isink [figure $core core_isink$k]
    lassign [wave r100_vg$k] tv vg
    lassign [wave r100_kk$k] tk kk
    set r100 [fit::ramp $tv $vg $kk $tstart 100e-6 $vdd]
    lassign [wave r50_vg$k] tv vg
    lassign [wave r50_kk$k] tk kk
    set r50 [fit::ramp $tv $vg $kk $tstart 50e-6 $vdd]
    set c [expr {$isink/[dict get $r100 rate]}]
    dict set p vs$k [dict get $r100 vpre]
    dict set p vr$k [expr {[dict get $r100 vpre] - [dict get $r100 vs]}]
    dict set p c$k $c
    dict set p i$k $isink
    dict set p m$k [expr {[dict get $r50 rate]/[dict get $r100 rate] - 1}]
    dict set p vk$k [dict get $r100 vk]
    dict set p vp$k [dict get $r100 vp]
    dict set p tk$k [dict get $r100 tk]
    puts [format "model: ramp %d: precharge %.4f V, %.4f V after the release, %.2f nA into %.2f pF (%.3f mV/us), knee %.4f V at %.2f us, kick to %.4f V in %.2f us; SPEED high x%.3f" \
        $k [dict get $r100 vpre] [dict get $r100 vs] [expr {$isink*1e9}] [expr {$c*1e12}] [expr {[dict get $r100 rate]*1e-3}] \
        [dict get $r100 vk] [expr {[dict get $r100 tknee]*1e6}] [dict get $r100 vp] [expr {[dict get $r100 tk]*1e6}] \
        [expr {1 + [dict get $p m$k]}]]
}

lassign [wave r100_vd] tv vd
set rd100 [fit::ramp_vd $tv $vd $tstart 100e-6]
lassign [wave r50_vd] tv vd
set rd50 [fit::ramp_vd $tv $vd $tstart 50e-6]
set isink [figure $core core_isinkd]
dict set p vsd [dict get $rd100 vpre]
dict set p vrd [expr {[dict get $rd100 vpre] - [dict get $rd100 vs]}]
dict set p cd [expr {$isink/[dict get $rd100 rate]}]
dict set p id $isink
dict set p md [expr {[dict get $rd50 rate]/[dict get $rd100 rate] - 1}]
dict set p vfd [dict get $rd100 vfloor]
puts [format "model: VD: precharge %.4f V, %.4f V after the release, %.2f nA into %.2f pF (%.3f mV/us), clamp %.4f V; SPEED high x%.3f" \
    [dict get $rd100 vpre] [dict get $rd100 vs] [expr {$isink*1e9}] [expr {[dict get $p cd]*1e12}] \
    [expr {[dict get $rd100 rate]*1e-3}] [dict get $rd100 vfloor] [expr {1 + [dict get $p md]}]]

# BRANCH LAW
# each branch's conductance over its gate's swing (0.40 V to the start level) where it is more than
# 1 % of R_END's, less R_END's
lassign [wave sweep_g1] vs gs
set gend [lindex $gs 0]
if {$gend <= 0} { fail "R_END's conductance reads $gend S" }
dict set p gend $gend
puts [format "model: R_END %.3f kOhm with every branch at 0 V, VCM %.3f V" [expr {1e-3/$gend}] $vcm]
foreach k {1 2 3} {
    lassign [wave sweep_g$k] vs gs
    set fv {}; set fg {}
    foreach v $vs g $gs {
        if {$v >= 0.40 && $v <= [dict get $p vs$k] + 0.02 && $g > 1.01*$gend} {
            lappend fv $v; lappend fg [expr {$g - $gend}]
        }
    }
    lassign [fit::branch $fv $fg $ut] g0 vt n th worst
    dict set p g0$k $g0
    dict set p vt$k $vt
    dict set p n$k $n
    dict set p th$k $th
    puts [format "model: branch %d: g0 %.2f uS, vt %.4f V, n %.3f, theta %.3f /V, law within %.2f dB of the sweep" \
        $k [expr {$g0*1e6}] $vt $n $th $worst]
}

proc law {p v1 v2 v3} {
    global ut
    set g [dict get $p gend]
    foreach k {1 2 3} v [list $v1 $v2 $v3] {
        set g [expr {$g + [fit::ekv $v [dict get $p g0$k] [dict get $p vt$k] [dict get $p n$k] [dict get $p th$k] $ut]}]
    }
    return $g
}

# THE CHANNEL'S LOOP
# START high, every gate held off (its post-kick level) and on (its precharge level), VD held at eight
# levels from 5 mV over its precharge level to 30 mV under its level at the window's end
set vdhi [expr {[dict get $p vsd] + 0.005}]
set vdlo [expr {[dict get $rd100 vs] - [dict get $rd100 rate]*100e-6 - 0.03}]
set defs [list -D vdlo=$vdlo -D vdstep=[expr {($vdhi - $vdlo)/7}]]
foreach k {1 2 3} {
    lappend defs -D voff$k=[dict get $p vp$k] -D von$k=[dict get $p vs$k]
}
# one state a run, off from the lowest VD up, then on from the highest down: each run starts from
# the last one's operating point as nodesets (less the held nodes), so its op converges in a few
# Newton steps
write_file ns.inc ""
set text ""
foreach {state n} {0 0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 7 1 6 1 5 1 4 1 3 1 2 1 1 1 0} {
    file delete -force [file join $dir op_dump.txt]
    append text [ngspice model_loop.sp model_loop_$state$n.log {*}$defs -D n=$n -D state=$state] \n
    if {![file exists [file join $dir op_dump.txt]]} continue
    write_file ns.inc [nodesets_from_print op_dump.txt]
}

# 1/Zt = -(u G + w) at each VD from the network off and on, G from the law at the levels each state
# held
set vds {}
set lines [regexp -all -line -inline {^model: loop [01] .*$} $text]
foreach line $lines {
    if {[llength $line] != 9} { fail "the loop's line '$line' is garbled" }
    foreach v [lrange $line 3 end] {
        if {![string is double -strict $v]} { fail "the loop's line '$line' is garbled" }
    }
}
# each state counts only where its op held every node within 10 mV of its level (an op can land
# on another solution), and an off state pairs with the on state at the same VD
set held {}
foreach line $lines {
    lassign $line - - state vd g1 g2 g3 zr zi
    set want [expr {$state ? [list [dict get $p vs1] [dict get $p vs2] [dict get $p vs3]] \
        : [list [dict get $p vp1] [dict get $p vp2] [dict get $p vp3]]}]
    set ok 1
    foreach g [list $g1 $g2 $g3] w $want {
        if {abs($g - $w) > 0.01} { set ok 0 }
    }
    set k [expr {round(($vd - $vdlo)/(($vdhi - $vdlo)/7))}]
    if {abs($vd - ($vdlo + $k*($vdhi - $vdlo)/7)) > 0.01} { set ok 0 }
    if {$ok} { dict set held $k $state [list $vd [law $p $g1 $g2 $g3] $zr $zi] }
}
set vds {}
foreach k {0 1 2 3 4 5 6 7} {
    if {![dict exists $held $k 0] || ![dict exists $held $k 1]} continue
    lassign [dict get $held $k 0] vd0 goff zr zi
    lassign [dict get $held $k 1] vd1 gon onr oni
    set d1 [expr {$zr*$zr + $zi*$zi}]
    set d2 [expr {$onr*$onr + $oni*$oni}]
    set yoffr [expr {$zr/$d1}]; set yoffi [expr {-$zi/$d1}]
    set yonr [expr {$onr/$d2}]; set yoni [expr {-$oni/$d2}]
    set ur [expr {-($yonr - $yoffr)/($gon - $goff)}]
    set ui [expr {-($yoni - $yoffi)/($gon - $goff)}]
    lappend vds [expr {($vd0 + $vd1)/2}]
    lappend lzoff [expr {sqrt($d1)}]
    lappend lzon [expr {sqrt($d2)}]
    lappend lur $ur
    lappend lui $ui
    lappend lwr [expr {-$yoffr - $ur*$goff}]
    lappend lwi [expr {-$yoffi - $ui*$goff}]
}
if {[llength $vds] != 8} { fail "the loop's law needs both states at eight levels of VD, the channel held [llength $vds]" }
foreach k {0 1 2 3 4 5 6 7} vd $vds ur $lur ui $lui wr $lwr wi $lwi {
    dict set p vl$k $vd
    dict set p ur$k $ur
    dict set p ui$k $ui
    dict set p wr$k $wr
    dict set p wi$k $wi
}
puts [format "model: loop law at eight levels of VD, %.3f to %.3f V: |Zt| %.2f to %.2f kOhm with the network off, %.3f to %.3f kOhm on" \
    [lindex $vds 0] [lindex $vds end] [expr {1e-3*[lindex $lzoff 0]}] [expr {1e-3*[lindex $lzoff end]}] \
    [expr {1e-3*[lindex $lzon 0]}] [expr {1e-3*[lindex $lzon end]}]]

set f [open [file join $dir model_params.inc] w]
puts $f ".temp $temp"
puts $f ".param vdd=$vdd spd=0"
set line ".model tgc luzia_tgc"
dict for {k v} $p { append line " $k=$v" }
puts $f $line
close $f

# TRIM SEARCH ON THE MODEL
# worst gain error over the window's middle 90 % against ITRIM, 0.70 to 1.40 uA by 10 nA, then by
# 1 nA around the best
proc grid {tag tw spd ilo istep icount} {
    global dir tstart
    set f [open [file join $dir model_params.inc]]; set text [read $f]; close $f
    regsub {spd=\S+} $text "spd=$spd" text
    set f [open [file join $dir model_params.inc] w]; puts -nonewline $f $text; close $f
    ngspice model_tgc.sp model_$tag.log -D ilo=$ilo -D istep=$istep -D icount=$icount \
        -D tstop=[expr {$tstart + $tw}] -D tag=$tag
    set errs {}
    for {set k 0} {$k < $icount} {incr k} {
        lassign [wave ${tag}_$k] t zt
        set z [lmap v $zt {expr {$v*1e3}}]
        lappend errs [lindex [gainerr::worst_db $t $z $tstart $tw] 0]
    }
    return $errs
}

proc best {errs} {
    set kbest 0
    for {set k 1} {$k < [llength $errs]} {incr k} {
        if {abs([lindex $errs $k]) < abs([lindex $errs $kbest])} { set kbest $k }
    }
    return $kbest
}

foreach win {100 50} spd [list 0 $vdd] {
    set tw [expr {$win*1e-6}]
    set e0 [lindex [grid nom$win $tw $spd 1e-6 0 1] 0]
    set errs [grid coarse$win $tw $spd 0.70e-6 10e-9 71]
    set kb [best $errs]
    set ic [expr {0.70e-6 + $kb*10e-9}]
    set lo [expr {max(0.70e-6, $ic - 10e-9)}]
    set hi [expr {min(1.40e-6, $ic + 10e-9)}]
    set n [expr {int(round(($hi - $lo)/1e-9)) + 1}]
    set errs [grid fine$win $tw $spd $lo 1e-9 $n]
    set kb [best $errs]
    set itrim [expr {$lo + $kb*1e-9}]
    set e1 [lindex $errs $kb]
    lassign [wave fine${win}_$kb] t zt
    set f [open [file join $dir zt$win.dat] w]
    foreach tt $t z $zt { puts $f [format "%.4f %.5g" [expr {($tt - $tstart)*1e6}] $z] }
    close $f
    puts [format "model: %d us window, ITRIM %.3f uA" $win [expr {$itrim*1e6}]]
    puts "err${win}_nominal_db = [format %.3f [expr {abs($e0)}]]"
    puts "err${win}_db = [format %.3f [expr {abs($e1)}]]"
    puts "itrim${win}_model_ua = [format %.4f [expr {$itrim*1e6}]]"
}

# MODEL AGAINST TRANSISTORS
# the channel's |Zt| at 3 MHz at the five frozen points of its own trimmed 100 us window, and the
# model's at the same ITRIM; taken at the corners, not for the mismatch samples
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    puts "model: mismatch sample $env(SIGNOFF_SEED): the comparison with the channel (match_db) is taken at the corners only"
    exit 0
}
# the deck in two passes: the trimmed ramp, then each point from the ramp's node voltages; the
# model's ITRIM is what reaches the pin past the fixture's 10 MOhm
lassign [ramp_pass model_points.sp "" 5] itr vpin points
set itrim_ch [expr {$itr - $vpin/10e6}]
puts "model_itrim_ua = [expr {$itrim_ch*1e6}]"
set text ""
foreach pt $points {
    append text [point_pass model_points.sp "" $itr $pt] \n
}
write_file model_points.log $text
set missing [lmap share {0 25 50 75 100} {
    if {[regexp -line "^zt_p${share}_kohm = " $text]} continue
    set share
}]
if {[llength $missing]} {
    puts "model: the channel's frozen points at [join $missing {, }] % did not hold: no match_db"
    exit 0
}
set zts [ramppoints::frozen_zt [file join $dir model_points.log]]
grid match 100e-6 0 $itrim_ch 0 1
lassign [wave match_0] t zt
set instants [ramppoints::instants $tstart 100e-6]
set worst 0.0
set f [open [file join $dir points.dat] w]
puts $f "# window_us share_pct model_kohm transistor_kohm"
foreach share {0 25 50 75 100} zm [ramppoints::sample $t $zt $instants] {
    set zc [dict get $zts $share]
    set d [expr {20*log10($zm/$zc)}]
    if {abs($d) > abs($worst)} { set worst $d }
    puts $f "100 $share $zm $zc"
    puts [format "model: %3d %% point, model %.3f kOhm, transistors %.3f kOhm, %+.2f dB" $share $zm $zc $d]
}
close $f
puts "match_db = [format %.3f [expr {abs($worst)}]]"
