set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# RUN FOLDERS, overridden as NAME DIR pairs on the command line
array set run {
    model build/signoff/luzia.sim.model/spec/model/tt
    noise build/signoff/luzia.sim.noise/spec/noise/tt
    hd3   build/signoff/luzia.sim.hd3/spec/hd3
    loop  build/signoff/luzia/spec/loop
    png   doc/plots
}
array set run $argv
set work build/plots
set out $run(png)
file mkdir $work $out

# HELPERS
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# every value a run printed as "name = number", in order
proc figures {log name} {
    set values {}
    foreach line [split [slurp $log] \n] {
        if {[regexp "^$name = (\\S+)\\s*\$" $line -> v] && [string is double -strict $v]} {
            lappend values $v
        }
    }
    return $values
}

# the netlists a run simulated: the channel's schematics, with lz_core extracted or not
proc netlist_kind {dir} {
    set cells [file join $dir cells.spice]
    if {![file exists $cells]} { return "" }
    if {[regexp -line {^\* lz_core, extracted} [slurp $cells]]} { return ", sch+ext" }
    return ", sch"
}

proc rows {lines} { return [join $lines \n]\n }

proc gnuplot {name script} {
    global work out
    set head [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced" \
        "set output '$out/$name.png'" \
        "set grid lc rgb '#dddddd'" \
        "set key top left opaque"]
    spit $work/$name.gp [rows [concat $head [split [string trim $script] \n]]]
    if {[catch {exec gnuplot $work/$name.gp 2>@1} msg]} {
        puts "plots: $name: gnuplot failed: $msg"
        exit 1
    }
    puts "plots: $out/$name.png"
}

proc skip {name why} { puts "plots: $name: $why, not drawn" }

# ZT AGAINST TIME
proc plot_zt {dir} {
    global work
    foreach file {zt100.dat zt50.dat points.dat} {
        if {![file exists $dir/$file]} { return [skip zt "no $dir/$file"] }
    }
    set pts(100) {}
    set pts(50) {}
    foreach line [split [slurp $dir/points.dat] \n] {
        if {[llength $line] < 4 || ![string is double -strict [lindex $line 0]]} continue
        lassign $line window share model transistor
        if {![string is double -strict $transistor]} continue
        set w [expr {round($window)}]
        if {![info exists pts($w)]} continue
        lappend pts($w) "[expr {$window * $share / 100.0}] $transistor"
    }
    foreach w {100 50} {
        file copy -force $dir/zt$w.dat $work/zt$w.dat
        spit $work/zt_points$w.dat [rows $pts($w)]
    }
    gnuplot zt "
set title '|Zt| at 3 MHz, trimmed: model bench, tt[netlist_kind $dir]'
set xlabel 'time from START (us)'
set ylabel '|Zt| (kOhm)'
set logscale y
set xrange \[0:100\]
set yrange \[0.3:80\]
set ytics ('0.5' 0.5, '1' 1, '2' 2, '5' 5, '10' 10, '20' 20, '50' 50)
set key bottom right
ideal(t, w) = (t <= w) ? 0.5 * 100**(t / w) : 1/0
set samples 400
plot ideal(x, 100) w l dt 2 lc rgb '#888888' t 'ideal, 100 us', \\
     ideal(x, 50) w l dt 3 lc rgb '#888888' t 'ideal, 50 us', \\
     '$work/zt100.dat' u 1:2 w l lw 2 lc rgb '#1f5fa8' t 'model, 100 us', \\
     '$work/zt50.dat' u 1:2 w l lw 2 lc rgb '#c0392b' t 'model, 50 us', \\
     '$work/zt_points100.dat' u 1:2 w p pt 7 ps 0.8 lc rgb '#1f5fa8' t 'transistors, 100 us', \\
     '$work/zt_points50.dat' u 1:2 w p pt 5 ps 0.8 lc rgb '#c0392b' t 'transistors, 50 us'
"
}

# NOISE SPECTRUM
proc plot_noise {dir} {
    global work
    if {![file exists $dir/noise_spectrum.dat]} { return [skip noise "no $dir/noise_spectrum.dat"] }
    set lines {}
    foreach line [split [slurp $dir/noise_spectrum.dat] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} continue
        lassign $line f density
        lappend lines "$f [expr {$density * 1e12}]"
    }
    if {[llength $lines] < 2} { return [skip noise "noise_spectrum.dat holds no spectrum"] }
    spit $work/noise.dat [rows $lines]
    set figure [lindex [figures $dir/run.log in_pa] end]
    set note [expr {$figure eq "" ? "no figure at 3 MHz" : [format "%.2f pA/rtHz at 3 MHz" $figure]}]
    gnuplot noise "
set title 'Input-referred noise, maximum gain (window end): noise bench, tt[netlist_kind $dir]'
set xlabel 'frequency (Hz)'
set ylabel 'noise current (pA/rtHz)'
set logscale x
set format x '%.0s%c'
set xrange \[1e5:3.2e7\]
set logscale y
set yrange \[1:20\]
set ytics ('1' 1, '1.5' 1.5, '2' 2, '3' 3, '5' 5, '10' 10, '20' 20)
set key top right
set arrow from 3e6, graph 0 to 3e6, graph 1 nohead dt 3 lc rgb '#888888'
plot '$work/noise.dat' u 1:2 w lp pt 7 ps 0.5 lw 2 lc rgb '#1f5fa8' t 'input-referred, $note', \\
     2 w l dt 2 lc rgb '#888888' t 'limit at 3 MHz'
"
}

# LOOP OVER THE FROZEN POINTS
proc plot_loop {dir} {
    global work
    set percents {0 12.5 25 37.5 50 62.5 75 87.5 100}
    set drawn {}
    set missing {}
    set kind ""
    foreach corner {tt ss_cold ss_hot ff_hot} {
        set log $dir/$corner/run.log
        if {![file exists $log]} continue
        set pm [figures $log pm_deg]
        set bw [figures $log bw_mhz]
        if {[llength $pm] != 9 || [llength $bw] != 9} {
            lappend missing $corner
            continue
        }
        set lines {}
        foreach p $percents m $pm b $bw { lappend lines "$p $m $b" }
        spit $work/loop_$corner.dat [rows $lines]
        lappend drawn $corner
        set kind [netlist_kind $dir/$corner]
    }
    if {![llength $drawn]} { return [skip loop "no corner with nine points in $dir"] }
    set note [expr {[llength $missing] ? "; no figure at [join $missing {, }]" : ""}]
    set colour {tt #1f5fa8 ss_cold #16a085 ss_hot #c0392b ff_hot #8e44ad}
    set pmplot {}
    set bwplot {}
    foreach corner $drawn {
        set c [dict get $colour $corner]
        lappend pmplot "'$work/loop_$corner.dat' u 1:2 w lp pt 7 ps 0.6 lw 2 lc rgb '$c' t '$corner'"
        lappend bwplot "'$work/loop_$corner.dat' u 1:3 w lp pt 7 ps 0.6 lw 2 lc rgb '$c' t '$corner'"
    }
    gnuplot loop "
set multiplot layout 1,2 title 'Main loop, resistive source: loop bench$kind$note'
set xlabel 'window (%)'
set xrange \[0:100\]
set xtics 25
set key bottom left
set ylabel 'phase margin (deg)'
set yrange \[0:90\]
plot [join $pmplot {, }], 50 w l dt 2 lc rgb '#888888' t 'limit'
set ylabel 'closed-loop -3 dB bandwidth (MHz)'
set yrange \[0:*\]
set key top left
plot [join $bwplot {, }], 5 w l dt 2 lc rgb '#888888' t 'limit'
unset multiplot
"
}

# HARMONICS AGAINST OUTPUT LEVEL
proc plot_hd3 {dir} {
    global work
    set lines {}
    set kind ""
    foreach log [glob -nocomplain $dir/tt*/run.log] {
        if {[string match *sample* $log]} continue
        set v [lindex [figures $log vout_mvpp] end]
        set h2 [lindex [figures $log hd2_dbc] end]
        set h3 [lindex [figures $log hd3_dbc] end]
        if {$v eq "" || $h2 eq "" || $h3 eq ""} continue
        lappend lines [list $v $h2 $h3]
        set kind [netlist_kind [file dirname $log]]
    }
    if {[llength $lines] < 2} { return [skip hd3 "fewer than two levels with figures in $dir"] }
    spit $work/hd3.dat [rows [lsort -real -index 0 $lines]]
    gnuplot hd3 "
set title 'Harmonics at 3 MHz, minimum gain (START low): hd3 bench, tt$kind'
set xlabel 'output level at OUT (mVpp)'
set ylabel 'harmonic (dBc)'
set xrange \[0:*\]
plot '$work/hd3.dat' u 1:2 w lp pt 7 ps 0.7 lw 2 lc rgb '#1f5fa8' t 'HD2', \\
     '$work/hd3.dat' u 1:3 w lp pt 5 ps 0.7 lw 2 lc rgb '#c0392b' t 'HD3', \\
     -40 w l dt 2 lc rgb '#888888' t 'HD3 limit'
"
}

plot_zt $run(model)
plot_noise $run(noise)
plot_loop $run(loop)
plot_hd3 $run(hd3)
