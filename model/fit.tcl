namespace eval fit {}

# EKV conductance of a triode branch at zero VDS (as in luzia_tgc.va)
proc fit::ekv {vg g0 vt n th ut} {
    set x [expr {($vg - $vt)/($n*$ut)}]
    set l [expr {$x > 80 ? $x/2.0 : log(1 + exp($x/2.0))}]
    return [expr {$g0*$l*(1 - exp(-$l))/(1 + $th*2*$n*$ut*$l)}]
}

# Downhill simplex on f(p), p a list; a fixed count of steps
proc fit::simplex {f p0 scales {steps 1500}} {
    set n [llength $p0]
    set pts [list $p0]
    for {set i 0} {$i < $n} {incr i} {
        set p $p0
        lset p $i [expr {[lindex $p $i] + [lindex $scales $i]}]
        lappend pts $p
    }
    set vals {}
    foreach p $pts { lappend vals [{*}$f $p] }
    for {set s 0} {$s < $steps} {incr s} {
        set order [lsort -real -indices $vals]
        set pts [lmap i $order {lindex $pts $i}]
        set vals [lmap i $order {lindex $vals $i}]
        set worst [lindex $pts end]
        set c [lrepeat $n 0.0]
        foreach p [lrange $pts 0 end-1] {
            for {set i 0} {$i < $n} {incr i} { lset c $i [expr {[lindex $c $i] + [lindex $p $i]/$n}] }
        }
        set xr [lmap a $c b $worst {expr {2*$a - $b}}]
        set fr [{*}$f $xr]
        if {$fr < [lindex $vals 0]} {
            set xe [lmap a $c b $worst {expr {3*$a - 2*$b}}]
            set fe [{*}$f $xe]
            if {$fe < $fr} { set xr $xe; set fr $fe }
            lset pts end $xr; lset vals end $fr
        } elseif {$fr < [lindex $vals end-1]} {
            lset pts end $xr; lset vals end $fr
        } else {
            set xc [lmap a $c b $worst {expr {0.5*($a + $b)}}]
            set fc [{*}$f $xc]
            if {$fc < [lindex $vals end]} {
                lset pts end $xc; lset vals end $fc
            } else {
                set best [lindex $pts 0]
                for {set j 1} {$j <= $n} {incr j} {
                    set p [lmap a $best b [lindex $pts $j] {expr {0.5*($a + $b)}}]
                    lset pts $j $p
                    lset vals $j [{*}$f $p]
                }
            }
        }
    }
    set i [lindex [lsort -real -indices $vals] 0]
    return [list [lindex $pts $i] [lindex $vals $i]]
}

# worst error in dB of the law against measured conductances
proc fit::ekv_cost {vs gs ut p} {
    lassign $p lg0 vt n th
    if {$n < 0.8 || $n > 3 || $th < 0 || $th > 5} { return 1e9 }
    set g0 [expr {exp($lg0)}]
    set sum 0.0
    foreach v $vs g $gs {
        set e [expr {log([fit::ekv $v $g0 $vt $n $th $ut]/$g)}]
        set sum [expr {$sum + $e*$e}]
    }
    return [expr {$sum/[llength $vs]}]
}

# law of one branch from a sweep of its gate: g0 vt n th and the worst error (dB)
proc fit::branch {vs gs ut} {
    if {[llength $vs] < 8 || [llength $vs] != [llength $gs]} {
        error "fit::branch: [llength $vs] gate levels and [llength $gs] conductances"
    }
    foreach g $gs {
        if {![string is double -strict $g] || $g <= 0} { error "fit::branch: conductance '$g' is not positive" }
    }
    set gmax [tcl::mathfunc::max {*}$gs]
    set vmax [tcl::mathfunc::max {*}$vs]
    set p0 [list [expr {log($gmax)}] [expr {$vmax - 0.3}] 1.3 0.5]
    lassign [fit::simplex [list fit::ekv_cost $vs $gs $ut] $p0 {0.5 0.05 0.2 0.3}] p cost
    lassign [fit::simplex [list fit::ekv_cost $vs $gs $ut] $p {0.1 0.01 0.05 0.1}] p cost
    lassign $p lg0 vt n th
    set g0 [expr {exp($lg0)}]
    set worst 0.0
    foreach v $vs g $gs {
        set e [expr {abs(20*log10([fit::ekv $v $g0 $vt $n $th $ut]/$g))}]
        if {$e > $worst} { set worst $e }
    }
    return [list $g0 $vt $n $th $worst]
}

# first instant after t0 at which a falling wave goes under a level; error if never
proc fit::fall_time {times values t0 level} {
    set tp ""; set vp ""
    foreach t $times v $values {
        if {$t > $t0 && $vp ne "" && $vp >= $level && $v < $level} {
            return [expr {$tp + ($t - $tp)*($vp - $level)/($vp - $v)}]
        }
        set tp $t; set vp $v
    }
    error "fit::fall_time: the wave never falls under $level after $t0"
}

proc fit::value_at {times values t} {
    set tp ""; set vp ""
    foreach tt $times v $values {
        if {$tt >= $t} {
            if {$tp eq ""} { return $v }
            return [expr {$vp + ($v - $vp)*($t - $tp)/($tt - $tp)}]
        }
        set tp $tt; set vp $v
    }
    error "fit::value_at: $t lies past the wave's end"
}

# straight line through the samples within [ta, tb]: {slope value-at-t0}
proc fit::line {times values ta tb t0} {
    set n 0; set st 0.0; set sv 0.0; set stt 0.0; set stv 0.0
    foreach t $times v $values {
        if {$t < $ta || $t > $tb} continue
        set x [expr {$t - $t0}]
        incr n
        set st [expr {$st + $x}]; set sv [expr {$sv + $v}]
        set stt [expr {$stt + $x*$x}]; set stv [expr {$stv + $x*$v}]
    }
    if {$n < 10} { error "fit::line: $n samples within $ta to $tb s" }
    set slope [expr {($n*$stv - $st*$sv)/($n*$stt - $st*$st)}]
    return [list $slope [expr {($sv - $slope*$st)/$n}]]
}

# ramp of one gate at ITRIM's reference: precharge level, start level after the release, rate,
# knee, post-kick level, kick time. The knee is where the comparator's output kk has fallen 5 % of
# the supply, taken on the line (the kick has begun to pull the gate by then); the kick ends where
# kk is within 2 % of VSS. The line is fitted from 2 % of the window after the release to 2 % of
# the window before the knee.
proc fit::ramp {times vg kk tstart tw vdd} {
    set tk [fit::fall_time $times $kk $tstart [expr {0.95*$vdd}]]
    set tp [fit::fall_time $times $kk $tk [expr {0.02*$vdd}]]
    lassign [fit::line $times $vg [expr {$tstart + 0.02*$tw}] [expr {$tk - 0.02*$tw}] $tstart] slope vs
    if {$slope >= 0} { error "fit::ramp: the gate does not fall ($slope V/s)" }
    return [dict create vpre [lindex $vg 0] vs $vs rate [expr {-$slope}] \
        vk [expr {$vs + $slope*($tk - $tstart)}] vp [fit::value_at $times $vg $tp] \
        tk [expr {$tp - $tk}] tknee [expr {$tk - $tstart}]]
}

# VD's ramp, which has no comparator: precharge level, start level after the release, rate, and the
# level it settles to (the clamp) at the end of the run
proc fit::ramp_vd {times vd tstart tw} {
    lassign [fit::line $times $vd [expr {$tstart + 0.02*$tw}] [expr {$tstart + 0.9*$tw}] $tstart] slope vs
    if {$slope >= 0} { error "fit::ramp_vd: VD does not fall ($slope V/s)" }
    return [dict create vpre [lindex $vd 0] vs $vs rate [expr {-$slope}] vfloor [lindex $vd end]]
}

# least-squares polynomial of a degree through (x, y): coefficients from the constant up
proc fit::poly {xs ys degree} {
    set m [expr {$degree + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $m} {
        error "fit::poly: [llength $xs] abscissae and [llength $ys] values for degree $degree"
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "fit::poly: '$x $y' is not a pair of numbers" }
    }
    # normal equations, solved by Gauss-Jordan with partial pivoting
    for {set i 0} {$i < $m} {incr i} {
        set row {}
        for {set j 0} {$j < $m} {incr j} {
            set s 0.0
            foreach x $xs { set s [expr {$s + pow($x, $i + $j)}] }
            lappend row $s
        }
        set s 0.0
        foreach x $xs y $ys { set s [expr {$s + $y*pow($x, $i)}] }
        lappend row $s
        lappend a $row
    }
    for {set c 0} {$c < $m} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $m} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $p $c])} { set p $r }
        }
        if {abs([lindex $a $p $c]) < 1e-300} { error "fit::poly: the abscissae do not fix a degree-$degree polynomial" }
        set tmp [lindex $a $c]; lset a $c [lindex $a $p]; lset a $p $tmp
        set piv [lindex $a $c $c]
        lset a $c [lmap v [lindex $a $c] {expr {$v/$piv}}]
        for {set r 0} {$r < $m} {incr r} {
            if {$r == $c} continue
            set f [lindex $a $r $c]
            lset a $r [lmap v [lindex $a $r] w [lindex $a $c] {expr {$v - $f*$w}}]
        }
    }
    return [lmap row $a {lindex $row end}]
}

proc fit::poly_value {coeffs x} {
    set y 0.0
    foreach c [lreverse $coeffs] { set y [expr {$y*$x + $c}] }
    return $y
}
