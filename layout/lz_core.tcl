# UNITS AND COUNTS
set branch_n {8 9 7}           ;# back-to-back units of branches 1, 2, 3
set replica {{VB VPRE1 C} {VB VPRE2 C} {VB VPRE3 C} {V0 V0 MA}}  ;# MR1..3, MT1
set vend_n 24                  ;# VEND source units, VEND to MA
set unit_w 2                   ;# each half of a unit, um
set unit_l 1
set sink_w 0.3                 ;# sink, ITRIM diode and kick sink unit
set sink_l 10
set mirror_n 25                ;# ITRIM diode units
set sink_par {4 2 2 1}         ;# stacks in each half of the sinks of VG1, VG2, VG3, VD (SPEED doubles each)
set sink_ser {2 2 3 4}         ;# units in series in each stack
set tail_ser 2                 ;# comparator tail stack, each half
set ref_ser 4                  ;# comparator reference-side stack, each half
set kick_sink {0 0 4}          ;# kick inverter's sink units, each half (0: source on VSS)
set cmp_b {5 1 6}              ;# V0 side units of each comparator
set sink_rows 3
set rend_n 25                  ;# R_END segments; the replica's reference is two more
set rseg_w 1
set rseg_l 7.6
set rpre_l 400                 ;# precharge resistors and RS, rppd
set rpre_n 10
set rpre_w 0.5
set cap_side 18                ;# unit MIM cap of the ramp, bootstrap and kick caps, VD and K caps
set cap_r {3 3 3}              ;# units of each ramp cap (to VSS)
set cap_b {8 7 8}              ;# bootstrap caps (to OUT)
set cap_k {3 3 4}              ;# kick caps
set cap_d 7                    ;# VD cap
set cap_other {20 26 26 10 4}  ;# CC1, CT1, CS1, CE1, CQ1..3 sides
set pe_n 16                    ;# VEND source's PE diode units
set kd_ser 8                   ;# kick pull-up stack

# GRID OF THE WIRING
set pitch 0.8                  ;# metal3 tracks and metal4 spines
set chan 3.6                   ;# device edge to the first track
set row_gap 1.5

drc off
if {![info exists env(PYTHON_EXE)]} { set env(PYTHON_EXE) python3 }

# DRAWING
proc um {v} { format %.3fum [expr {round($v * 200) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}
proc pad {layer x y hx hy} { rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
proc via12 {x y} { pad metal1 $x $y 0.15 0.2; pad metal2 $x $y 0.15 0.25; pad via1 $x $y 0.1 0.1 }
proc via23 {x y} { pad metal2 $x $y 0.15 0.25; pad metal3 $x $y 0.2 0.2; pad via2 $x $y 0.1 0.1 }
proc via34 {x y} { pad metal3 $x $y 0.2 0.2; pad metal4 $x $y 0.2 0.25; pad via3 $x $y 0.1 0.1 }
proc via45 {x y} { pad metal4 $x $y 0.2 0.25; pad metal5 $x $y 0.5 0.5; pad via4 $x $y 0.1 0.1 }
proc via56 {x y} { pad metal5 $x $y 1.0 1.0; pad metal6 $x $y 1.0 1.0; pad via5 $x $y 0.5 0.5 }
proc strip {type x0 x1 y} {
    rect ${type}diff $x0 [expr {$y-0.18}] $x1 [expr {$y+0.18}]
    rect metal1 $x0 [expr {$y-0.15}] $x1 [expr {$y+0.15}]
    rect ${type}diffcont [expr {$x0+0.1}] [expr {$y-0.08}] [expr {$x1-0.1}] [expr {$y+0.08}]
}

# DEVICE CELLS
# Each size is generated once by the kit's generator in a scratch cell and placed with getcell;
# K(name) holds its cell, width and height, K(name,T) each terminal's place from the lower left.
proc kind {name labels gen args} {
    global K
    load lz_core_parts
    set x [expr {100 * [llength [array names K -regexp {^[^,]+$}]]}]
    box ${x}um 0 ${x}um 0
    magic::gencell sg13g2::$gen $name {*}$args
    set def [instance list celldef $name]
    if {$def eq ""} { error "kind $name: the generator placed no cell" }
    load $def
    select top cell
    lassign [box values] x0 y0 x1 y1
    set K($name) [list $def [expr {$x1-$x0}] [expr {$y1-$y0}]]
    foreach t $labels {
        findlabel $t
        lassign [box values] lx ly
        set K($name,$t) [list [expr {$lx-$x0}] [expr {$ly-$y0}]]
    }
}
set mos {D S G}
set nopts {botc 0 viasrc 0 viadrn 0 viagate 0}
set popts {botc 0 viasrc 0 viadrn 0 viagate 0 guard 0}
kind nu $mos sg13_lv_nmos w $unit_w l $unit_l {*}$nopts
kind ns $mos sg13_lv_nmos w $sink_w l $sink_l {*}$nopts
kind n1l2 $mos sg13_lv_nmos w 1 l 2 {*}$nopts
kind n2l4 $mos sg13_lv_nmos w 2 l 4 {*}$nopts
kind n8l1 $mos sg13_lv_nmos w 8 l 1 {*}$nopts
kind n2l2 $mos sg13_lv_nmos w 2 l 2 {*}$nopts
kind n4l2 $mos sg13_lv_nmos w 4 l 2 {*}$nopts
kind nsw $mos sg13_lv_nmos w 0.5 l 0.13 {*}$nopts
kind nfo $mos sg13_lv_nmos w 0.3 l 0.13 {*}$nopts
kind nxd $mos sg13_lv_nmos w 0.15 l 0.13 {*}$nopts
kind nin $mos sg13_lv_nmos w 0.3 l 1 {*}$nopts
kind p2l2 $mos sg13_lv_pmos w 2 l 2 {*}$popts
kind p1l2 $mos sg13_lv_pmos w 1 l 2 {*}$popts
kind p8l2 $mos sg13_lv_pmos w 8 l 2 {*}$popts
kind p16l1 $mos sg13_lv_pmos w 16 l 1 {*}$popts
kind p4l1 $mos sg13_lv_pmos w 4 l 1 {*}$popts
kind psw $mos sg13_lv_pmos w 0.5 l 1 {*}$popts
kind pvt $mos sg13_lv_pmos w 0.3 l 40 {*}$popts
kind psf $mos sg13_lv_pmos w 2.5 l 0.13 {*}$popts
kind pmd $mos sg13_lv_pmos w 6 l 0.5 {*}$popts
kind pip $mos sg13_lv_pmos w 2 l 0.13 {*}$popts
kind rseg {R1 R2} rppd w $rseg_w l $rseg_l bar 0 guard 0
kind rpre {R1 R2} rppd w $rpre_w l [expr {$rpre_l/$rpre_n}] bar 0 guard 0
kind cu {} cap_cmim w $cap_side l $cap_side
foreach k {C T S E Q} side $cap_other { kind c$k {} cap_cmim w $side l $side }
load lz_core

# PLACEMENT ORDERS
# Common centroid in one row: unit k of a group of n sits at (k + 1/2) T/n of the row's T slots.
proc spread {groups} {
    set total 0
    foreach {g n} $groups { incr total $n }
    set at {}
    set order 0
    foreach {g n} $groups {
        for {set k 0} {$k < $n} {incr k} { lappend at [list [expr {($k + 0.5) * $total / $n}] $order $g] }
        incr order
    }
    return [lmap s [lsort -real -index 0 [lsort -integer -index 1 $at]] {lindex $s 2}]
}
# A resistor of n segments from a to b; inner joints are local nets (~), strapped in the row.
proc chain {name kind a b n} {
    set items {}
    for {set k 0} {$k < $n} {incr k} {
        set lo [expr {$k == 0 ? $a : "~$name[expr {$k-1}]"}]
        set hi [expr {$k == $n-1 ? $b : "~$name$k"}]
        if {$k % 2} { lappend items [list res $kind $lo $hi] } else { lappend items [list res $kind $hi $lo] }
    }
    return $items
}
# n devices in series on shared diffusion from top to bottom, every gate on g
proc stack {kind top g bot n} {
    list ser $kind [list $top {*}[lrepeat [expr {$n - 1}] -] $bot] [lrepeat $n $g]
}
# Take the next item of group g
proc take {g} {
    global U
    set it [lindex $U($g) 0]
    set U($g) [lrange $U($g) 1 end]
    return $it
}

# ROWS
# Items: {mos KIND D G S}, {ser KIND NODES GATES} (devices in series on shared diffusion; an inner
# node named - stays inside), {well NET} (PMOS that follow share an n-well tied to NET),
# {res KIND TOP BOTTOM}, {cap KIND TOP BOTTOM}.
# Each row has a channel below (drains, sources, resistor bottoms, cap plates) and one above
# (gates, resistor tops); every terminal drops to its net's metal3 track there.
set rows {}
proc row {name items args} {
    global rows R
    lappend rows $name
    set R($name) [dict merge {ring 0 strip "" order {} uporder {} x0 0} $args [list items $items]]
}

# Branch units, the replica's units and the VEND source's units in one row; one group a gate.
array unset U
foreach k {1 2 3} n $branch_n { set U(VG$k) [lrepeat $n [list ser nu [list IN - OUT] [list VG$k VG$k]]] }
foreach u $replica {
    lassign $u l g r
    lappend U($g) [list ser nu [list $l - $r] [list $g $g]]
}
set U(VEND) [lrepeat $vend_n {ser nu {VEND - MA} {VEND VEND}}]
set gates {VG1 VG2 VG3}
foreach u $replica { if {[lindex $u 1] ni $gates} { lappend gates [lindex $u 1] } }
lappend gates VEND
set dummy {ser nu {VSS VSS VSS} {VSS VSS}}
set items [list $dummy]
foreach g [spread [concat {*}[lmap g $gates {list $g [llength $U($g)]}]]] { lappend items [take $g] }
lappend items $dummy
row branches $items ring 1 strip p order {IN VSS VB V0 VEND MA C OUT} \
    uporder {VG1 VSS VG2 VEND VG3 VPRE1 VPRE2 VPRE3 V0}

# Sink array: every unit of the ramp's four sinks, the kick pull-up's bias and the ITRIM diode; a
# stack is placed whole, the groups in common centroid, the order cut into rows that run back and forth.
array unset U
set U(MI) [lrepeat $mirror_n {mos ns ITRIM ITRIM VSS}]
set U(MK) [list {mos ns KD ITRIM VSS}]
set groups [list MI $mirror_n MK 1]
foreach k {1 2 3 D} p $sink_par n $sink_ser {
    foreach top [list s$k q$k] {
        set U($top) [lrepeat $p [stack ns $top ITRIM VSS $n]]
        lappend groups $top $p
    }
}
proc iwidth {it} {
    global K
    lassign $K([lindex $it 1]) def w
    if {[lindex $it 0] eq "ser"} {
        set kind [lindex $it 1]
        set w [expr {$w + ([llength [lindex $it 2]] - 2) * ([lindex $K($kind,S) 0] - [lindex $K($kind,D) 0])}]
    }
    return [expr {$w + 1.2}]
}
set order [lmap g [spread $groups] {take $g}]
set total 0
foreach it $order { set total [expr {$total + [iwidth $it]}] }
set sdummy {mos ns VSS VSS VSS}
set r 0
set acc 0
set cut {}
set last [expr {[llength $order] - 1}]
foreach it $order i [lsearch -all $order *] {
    lappend cut $it
    set acc [expr {$acc + [iwidth $it]}]
    if {$acc >= $total * ($r + 1) / $sink_rows - 0.5 * [iwidth $it] || $i == $last} {
        if {$r % 2} { set cut [lreverse $cut] }
        row sinks$r [list $sdummy {*}$cut $sdummy] ring 1 strip p order {VSS ITRIM}
        set cut {}
        incr r
    }
}

# Each comparator with its own tail, reference and kick sinks, its 30 fF and its ramp switch in
# one row, its PMOS in the next, set over the outputs: qa and pa are fed by tens of nA, so their
# terminals sit together and their wires stay short.
foreach k {1 2 3} nb $cmp_b ks $kick_sink {
    set items [list [list ser ns [list VSS {*}[lrepeat [expr {$ref_ser - 1}] -] qa$k] [lrepeat $ref_ser ITRIM]] \
        [list mos nsw qa$k SPEED nq$k] [list mos nin kk$k qa$k [expr {$ks ? "kn$k" : "VSS"}]]]
    set px [tcl::mathfunc::round [tcl::mathfunc::ceil [expr {[::tcl::mathop::+ {*}[lmap it $items {iwidth $it}]] - 3.0}]]]
    lappend items [list cap cQ qa$k VSS] {*}[lrepeat $nb [list mos n4l2 pa$k V0 z$k]] [list mos n4l2 VDD VG$k z$k] \
        [list ser nsw [list z$k t$k tq$k] {START SPEED}] [stack ns nq$k ITRIM VSS $ref_ser] \
        [stack ns t$k ITRIM VSS $tail_ser] [stack ns tq$k ITRIM VSS $tail_ser]
    if {$ks} {
        lappend items [list mos nsw kn$k SPEED kq$k] {*}[lrepeat $ks [list mos ns kn$k ITRIM VSS]] \
            {*}[lrepeat $ks [list mos ns kq$k ITRIM VSS]]
    }
    lappend items [list ser nsw [list VG$k - s$k q$k] [list kk$k START SPEED]]
    row ncmp$k $items strip p order [list qa$k VSS pa$k] uporder [list qa$k]
    row pcmp$k [list {well VDD} [list mos pip kk$k qa$k VDD] [list mos p1l2 qa$k pa$k VDD] \
        [list mos p1l2 pa$k pa$k VDD]] order [list qa$k VDD pa$k] uporder [list qa$k pa$k] x0 $px
}

# Replica and VEND source NMOS, VD's switches
row nrep {
    {mos n2l4 YC YC VSS} {mos n2l4 XC YC VSS} {mos n8l1 C XC VSS} {mos n2l4 YS YS VSS}
    {mos n2l4 XS YS VSS} {mos n1l2 S XS VSS} {mos n2l2 ND ND VSS} {mos n4l2 D ND VSS}
    {mos n2l2 FB ND VSS} {mos n1l2 NE NE VSS} {mos n1l2 PE NE VSS} {mos nfo VDD V0 VEND} {mos nxd VDD K VD}
    {ser nsw {VD sD qD} {START SPEED}}
} strip p

# PMOS on VDD: the IB mirror and precharge switches, the VEND source's mirror, the kick pull-up
set items {
    {well VDD}
    {mos p2l2 IB IB VDD} {mos p2l2 VA IB VDD} {mos p2l2 VB IB VDD} {mos p2l2 VA IB VDD}
    {mos p2l2 VB IB VDD} {mos p2l2 IB IB VDD} {mos p2l2 VA IB VDD} {mos p2l2 VB IB VDD}
    {mos p2l2 TC IB VDD} {mos p2l2 TS IB VDD} {mos p2l2 SAR IB VDD} {mos p1l2 S IB VDD} {mos p1l2 ND IB VDD}
    {mos p1l2 VPRED IB VDD} {mos pvt V0 IB VDD} {mos pvt NE IB VDD}
    {mos psw p1 START VPRE1} {mos psw p2 START VPRE2} {mos psw p3 START VPRE3} {mos psw pD START VPRED}
}
lappend items {*}[lrepeat $pe_n {mos p1l2 PE PE VDD}] {ser p1l2 {VEND - VDD} {PE PE}}
lappend items {mos p1l2 KD KD VDD} [list ser p1l2 [list K {*}[lrepeat [expr {$kd_ser - 1}] -] VDD] [lrepeat $kd_ser KD]]
row pvdd $items
row pmisc {
    {well TC} {mos p8l2 XC VCMR TC} {mos p8l2 YC MA TC}
    {well TS} {mos p8l2 YS VA TS} {mos p8l2 XS VB TS}
    {well VPRE1} {mos p4l1 VSS S VPRE1}
    {well VPRE2} {mos p4l1 VSS S VPRE2}
    {well VPRE3} {mos p4l1 VSS S VPRE3}
    {well SAR} {mos psf VSS VCMR SAR} {mos pmd D D SAR}
    {well K} {mos p16l1 VSS VEND K}
    {well VDD} {mos p16l1 VPRE1 FB VDD} {mos p16l1 VPRE2 FB VDD} {mos p16l1 VPRE3 FB VDD}
    {mos p16l1 FB FB VDD} {mos p16l1 FB FB VDD}
    {mos p16l1 VPRE3 FB VDD} {mos p16l1 VPRE2 FB VDD} {mos p16l1 VPRE1 FB VDD}
}

# R_END and the replica's reference from one segment
set half [expr {$rend_n / 2}]
set rend [chain RE rseg IN OUT $rend_n]
row rfeed [list {res rseg VSS VSS} {*}[lrange $rend 0 $half-1] {*}[chain R1 rseg VA MA 1] \
    {*}[chain R2 rseg MA C 1] {*}[lrange $rend $half end] {res rseg VSS VSS}] order {IN VSS VA MA C OUT}

set items [list {res rpre VSS VSS}]
foreach name {RP1 RP2 RP3 RPD RS} a {p1 p2 p3 pD VPRED} b {VG1 VG2 VG3 VD D} {
    lappend items {*}[chain $name rpre $a $b $rpre_n]
}
lappend items {res rpre VSS VSS}
row rpre $items

# Each gate's ramp, bootstrap and kick units interleaved under one top plate
foreach k {1 2 3} nr $cap_r nb $cap_b nk $cap_k {
    array unset U
    set U(VSS) [lrepeat $nr [list cap cu VG$k VSS]]
    set U(OUT) [lrepeat $nb [list cap cu VG$k OUT]]
    set U(kk$k) [lrepeat $nk [list cap cu VG$k kk$k]]
    row caps$k [lmap g [spread [list VSS $nr OUT $nb kk$k $nk]] {take $g}] order [list VSS OUT kk$k VG$k]
}
row caps4 [list {*}[lrepeat $cap_d {cap cu VD VSS}] {cap cu K VSS} {cap cC C XC} {cap cT V0 VSS} \
    {cap cS S XS} {cap cE VEND VSS}] \
    order {VD VSS K C XC V0 S XS VEND}

# Rows from the bottom up: the comparators between the PMOS and the sink array they share ITRIM with
set rows {caps1 caps2 caps3 rpre branches rfeed caps4 pmisc pvdd nrep pcmp1 ncmp1 pcmp2 ncmp2 pcmp3 ncmp3 \
    sinks0 sinks1 sinks2}
if {[lsort $rows] ne [lsort [array names R]]} { error "rows: [lsort $rows] against [lsort [array names R]]" }

# DRAWING A ROW
# Terminals are {net side x y how level}: how is m1 (a device's metal1, via1 in the pad zone),
# m2 (a resistor's metal2 head) or m4 (a cap's metal4 drop).
proc place {kind x y} {
    global K
    box [um $x] [um $y] [um $x] [um $y]
    getcell [lindex $K($kind) 0]
}
proc at {kind t x y} {
    global K
    lassign $K($kind,$t) dx dy
    list [expr {$x+$dx}] [expr {$y+$dy}]
}
proc height {item} {
    global K
    if {[lindex $item 0] in {mos ser res cap}} { return [lindex $K([lindex $item 1]) 2] }
    return 0
}

set y 0
set extblock {}
set pl {}
set inner {}
foreach name $rows {
    set items [dict get $R($name) items]
    set h [tcl::mathfunc::max {*}[lmap it $items {height $it}]]
    set iscap [expr {[lsearch -index 0 $items cap] >= 0}]
    set terms {}
    set wells {}
    set sheets {}
    # x placement, terminals with y relative to the row's lower edge
    set x [dict get $R($name) x0]
    foreach it $items {
        set kind [lindex $it 1]
        switch [lindex $it 0] {
            well {
                if {$wells ne {}} { lset wells end 2 [expr {$x - 1.2}]; set x [expr {$x + 4.0}] }
                lappend wells [list [lindex $it 1] $x 0]
                continue
            }
            mos {
                lassign [lrange $it 2 4] d g s
                lappend pl [list $kind $x]
                lappend terms [list $d dn {*}[at $kind D $x 0] m1 0] [list $s dn {*}[at $kind S $x 0] m1 1] \
                    [list $g up {*}[at $kind G $x 0] m1 0]
                set w [lindex $K($kind) 1]
            }
            ser {
                lassign [lrange $it 2 3] nodes gs
                set shift [expr {[lindex $K($kind,S) 0] - [lindex $K($kind,D) 0]}]
                set n [llength $gs]
                for {set i 0} {$i < $n} {incr i} {
                    set xi [expr {$x + $i * $shift}]
                    lappend pl [list $kind $xi]
                    lappend terms [list [lindex $gs $i] up {*}[at $kind G $xi 0] m1 0]
                }
                for {set i 0} {$i <= $n} {incr i} {
                    if {[lindex $nodes $i] eq "-"} {
                        # an inner joint of a narrow device: its contact's metal1 alone is under the minimum area
                        if {[lindex $K($kind) 2] < 1} { lappend inner [at $kind D [expr {$x + $i * $shift}] 0] }
                        continue
                    }
                    lappend terms [list [lindex $nodes $i] dn {*}[at $kind D [expr {$x + $i * $shift}] 0] m1 [expr {$i % 2}]]
                }
                set w [expr {[lindex $K($kind) 1] + ($n - 1) * $shift}]
            }
            res {
                lassign [lrange $it 2 3] top bot
                lappend pl [list $kind $x]
                lappend terms [list $top up {*}[at $kind R1 $x 0] m2 0] [list $bot dn {*}[at $kind R2 $x 0] m2 0]
                set w [lindex $K($kind) 1]
            }
            cap {
                lassign [lrange $it 2 3] top bot
                lappend pl [list $kind $x]
                set w [lindex $K($kind) 1]
                if {$sheets eq {} || [lindex $sheets end 0] ne $top} {
                    lappend sheets [list $top $x $x]
                    lappend terms [list $top dn [expr {$x + 1.6}] -5.1 m4 0]
                }
                lset sheets end 2 [expr {$x + $w}]
                lappend terms [list $bot dn [expr {round(($x + max($w/4, 3.6)) * 200) / 200.0}] -2.2 m4 0]
            }
        }
        set x [expr {$x + $w + ([lindex $it 0] eq "cap" ? 2.0 : 1.2)}]
    }
    set x1 [expr {$x - 1.2}]
    if {$wells ne {}} { lset wells end 2 $x1 }
    set strip [dict get $R($name) strip]
    if {$strip eq "p"} { lappend terms [list VSS dn -0.8 -2.6 strip 0] }
    if {[dict get $R($name) ring]} { lappend terms [list VSS up -0.8 [expr {$h + 2.6}] strip 0] }
    foreach wl $wells { lappend terms [list [lindex $wl 0] dn [expr {[lindex $wl 1] - 0.4}] -2.6 strip 0] }

    # channels: one track per net, in the row's order first
    foreach side {dn up} key {order uporder} {
        set order [dict get $R($name) $key]
        set chn($side) {}
        foreach n $order { if {[lsearch -index 0 [lsearch -all -inline -index 1 $terms $side] $n] >= 0} { lappend chn($side) $n } }
        foreach t [lsort -real -index 2 $terms] {
            lassign $t n sd
            if {$sd eq $side && [string index $n 0] ne "~" && $n ni $chn($side)} { lappend chn($side) $n }
        }
    }
    set off [expr {$iscap ? 6.5 : $chan}]
    set y0 [expr {$y + $off + $pitch * ([llength $chn(dn)] - 1) + 0.5}]
    set y1 [expr {$y0 + $h}]
    puts "ROW $name y0=$y0 y1=$y1 x1=$x1 dn=$chn(dn) up=$chn(up)"

    # devices, wells, strips
    foreach p $pl { place {*}$p $y0 }
    set pl {}
    foreach p $inner { lassign $p tx ty; rect metal1 [expr {$tx - 0.1}] [expr {$y0 + $ty - 0.55}] [expr {$tx + 0.1}] [expr {$y0 + $ty + 0.08}] }
    set inner {}
    foreach wl $wells {
        lassign $wl n wx0 wx1
        rect nwell [expr {$wx0 - 1.0}] [expr {$y0 - 3.1}] [expr {$wx1 + 1.0}] [expr {$y1 + 0.6}]
        strip nsub [expr {$wx0 - 0.6}] [expr {$wx1 + 0.6}] [expr {$y0 - 2.6}]
    }
    set sx [expr {[dict get $R($name) ring] ? 1.98 : 1.2}]
    if {$strip eq "p"} { strip psub -$sx [expr {$x1 + $sx}] [expr {$y0 - 2.6}] }
    if {[dict get $R($name) ring]} {
        strip psub -$sx [expr {$x1 + $sx}] [expr {$y1 + 2.6}]
        foreach xr [list -1.8 [expr {$x1 + 1.8}]] {
            rect psubdiff [expr {$xr - 0.18}] [expr {$y0 - 2.78}] [expr {$xr + 0.18}] [expr {$y1 + 2.78}]
            rect metal1 [expr {$xr - 0.15}] [expr {$y0 - 2.75}] [expr {$xr + 0.15}] [expr {$y1 + 2.75}]
            rect psubdiffcont [expr {$xr - 0.08}] [expr {$y0 - 2.2}] [expr {$xr + 0.08}] [expr {$y1 + 2.2}]
        }
    }
    if {[string match r* $name]} { lappend extblock [list -0.2 [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]] }

    # caps: top plates joined on TopMetal1 and brought down to a metal5 island; bottom plates on metal5 tabs
    foreach s $sheets {
        lassign $s n sx0 sx1
        rect metal6 [expr {$sx0 + 0.6}] [expr {$y0 + 0.6}] [expr {$sx1 - 0.6}] [expr {$y1 - 0.6}]
        rect metal6 [expr {$sx0 + 0.6}] [expr {$y0 + 0.6}] [expr {$sx0 + 2.6}] [expr {$y0 - 4.8}]
        rect metal5 [expr {$sx0 + 0.6}] [expr {$y0 - 5.6}] [expr {$sx0 + 2.6}] [expr {$y0 - 3.4}]
        via56 [expr {$sx0 + 1.6}] [expr {$y0 - 4.0}]
    }
    foreach t $terms {
        lassign $t n sd tx ty how
        if {$how eq "m4"} {
            if {$ty > -3} { rect metal5 [expr {$tx - 0.5}] [expr {$y0 + 0.6}] [expr {$tx + 0.5}] [expr {$y0 - 2.7}] }
            via45 $tx [expr {$y0 + $ty}]
        }
    }

    # local nets: metal3 straps at the heads
    foreach t $terms {
        lassign $t n sd tx ty
        if {[string index $n 0] ne "~"} continue
        set ys [expr {$y0 + $ty}]
        via23 $tx $ys
        lappend strap($n) $tx $ys
    }
    foreach n [array names strap] {
        set xs [lmap {a b} $strap($n) {set a}]
        set ys [lindex $strap($n) 1]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ys - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ys + 0.2}]
    }
    array unset strap

    # stubs and tracks
    foreach side {dn up} {
        set i 0
        foreach n $chn($side) {
            set yt [expr {$side eq "dn" ? $y0 - $off - $pitch * $i : $y1 + $chan + $pitch * $i}]
            set xs {}
            foreach t $terms {
                lassign $t tn sd tx ty how lvl
                if {$tn ne $n || $sd ne $side} continue
                set ty [expr {$y0 + $ty}]
                set dir [expr {$side eq "dn" ? -1 : 1}]
                set edge [expr {$side eq "dn" ? $y0 : $y1}]
                switch $how {
                    m1 {
                        set yp [expr {$edge + $dir * (0.7 + 0.7 * $lvl)}]
                        rect metal1 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] $yp
                        via12 $tx $yp
                        set ty $yp
                        set layer metal2
                    }
                    strip { via12 $tx $ty; set layer metal2 }
                    m2 { set layer metal2 }
                    m4 { set layer metal4 }
                }
                rect $layer [expr {$tx - 0.1 - ($layer eq "metal4") * 0.1}] $ty [expr {$tx + 0.1 + ($layer eq "metal4") * 0.1}] $yt
                if {$layer eq "metal4"} { via34 $tx $yt } else { via23 $tx $yt }
                lappend xs $tx
            }
            lappend tracks($n) [list $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $x1]
            incr i
        }
    }
    set y [expr {$y1 + ([llength $chn(up)] ? $chan + $pitch * ([llength $chn(up)] - 1) : 0) + 0.5 + $row_gap}]
}

# SPINES
# A net on more than one track gets a metal4 spine: IN and OUT on the right, each just past the
# rows it serves and away from the ramp nodes; a comparator's outputs just left of their first
# terminal, over their own two rows; every other net on the left, the ramp nodes with a free slot on
# each side.
set kl 0
set kr 0
foreach n [lsort [array names tracks]] {
    set tl $tracks($n)
    if {[llength $tl] < 2} {
        lassign [lindex $tl 0] yt xa xb
        rect metal3 [expr {$xa - 0.2}] [expr {$yt - 0.2}] [expr {$xb + 0.2}] [expr {$yt + 0.2}]
        set mark($n) [list metal3 [expr {($xa + $xb) / 2}] $yt]
        continue
    }
    set ramp [expr {$n in {VG1 VG2 VG3 VD}}]
    if {[regexp {^(pa|qa)([123])$} $n -> o k]} {
        set xs [expr {[tcl::mathfunc::min {*}[lmap t $tracks(qa$k) {lindex $t 1}]] - 0.6}]
        if {$o eq "pa"} { set xs [expr {min($xs - $pitch, [tcl::mathfunc::min {*}[lmap t $tl {lindex $t 1}]] - 0.6)}] }
    } elseif {$n in {IN OUT}} {
        set xs [expr {[tcl::mathfunc::max {*}[lmap t $tl {lindex $t 3}]] + 3.0 + 3 * $pitch * $kr}]
        incr kr
    } else {
        set xs [expr {-4.0 - $pitch * ($kl + $ramp)}]
        incr kl [expr {1 + 2 * $ramp}]
    }
    set ys [lmap t $tl {lindex $t 0}]
    rect metal4 [expr {$xs - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$xs + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    foreach t $tl {
        lassign $t yt xa xb
        rect metal3 [expr {min($xa, $xs) - 0.2}] [expr {$yt - 0.2}] [expr {max($xb, $xs) + 0.2}] [expr {$yt + 0.2}]
        via34 $xs $yt
    }
    set mark($n) [list metal4 $xs [lindex $ys 0]]
}

# PORTS AND PROBED NETS
foreach n {VDD VSS IN OUT START SPEED ITRIM VCMR IB VD VG1 VG2 VG3 V0 VEND VPRE1 VPRE2 VPRE3 VPRED} {
    lassign $mark($n) layer lx ly
    box [um $lx] [um $ly] [um $lx] [um $ly]
    label $n c $layer
}

select clear
gds write lz_core

# EXTBlock over the resistor rows: Magic leaves it out of the GDS.
set boxes [join [lmap b $extblock {format "(%s)" [join $b ,]}] ,]
exec $env(PYTHON_EXE) -c "import klayout.db as db
l = db.Layout(); l.read('lz_core.gds')
top = l.cell('lz_core'); layer = l.layer(111, 0)
for b in \[$boxes\]: top.shapes(layer).insert(db.DBox(*b))
l.write('lz_core.gds')"
quit -noprompt
