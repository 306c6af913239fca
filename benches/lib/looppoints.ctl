* LUZIA loop at frozen ramp points (control snippet; signoff inlines it where a deck .includes
* it). Before: the deck's circuit (luzia_loop as xdut, the loop break vinj/iinj, the resonant element
* rbvd lbvd cbvd cbvd0 off, the ramp holds), $tstart $tw $win $xp $xd $vsup, $pcts (the points, % of
* the window) and $sources: 0 for the resistive source, 1 for the resonant element. After: per
* point, ugf[_start][_bvd]_mhz, pm[_bvd]_deg and bw[_bvd]_mhz printed; each source's figures are
* printed only when every point gave them.
* TRIM AT THE CORNER
.include $ROOT/benches/lib/trim.ctl

* TRIMMED RAMP
let tend = $tstart + $tw
let tstop = tend + 1e-6
set tstopv = $&tstop
tran $&tmax $&tstop
.include $ROOT/benches/lib/tranok.ctl
set l1 = ( )
set l2 = ( )
set l3 = ( )
set ld = ( )
foreach pct $pcts
  let tk = $tstart + $pct*$tw/100
  meas tran h1 find v(xdut.xcore.vg1) at=$&tk
  meas tran h2 find v(xdut.xcore.vg2) at=$&tk
  meas tran h3 find v(xdut.xcore.vg3) at=$&tk
  meas tran hd find v(xdut.vd) at=$&tk
  set l1 = ( $l1 $&h1 )
  set l2 = ( $l2 $&h2 )
  set l3 = ( $l3 $&h3 )
  set ld = ( $ld $&hd )
end

* FROZEN POINTS
set outl0 = ( )
set outl1 = ( )
set ok0 = 1
set ok1 = 1
.include $ROOT/benches/lib/freeze.ctl
set k = 0
foreach pct $pcts
  let kk = $k + 1
  set k = $&kk
  set t1 = $l1[$k]
  set t2 = $l2[$k]
  set t3 = $l3[$k]
  set td = $ld[$k]
.include $ROOT/benches/lib/hold.ctl
  if $pct = 0
    set at = _start
  else
    set at = ""
  end
* a point that is not held gets no analysis: its operating points would take the slow way again
  if ($trimok = 1) and ($tranok = 1) and ($holdok = 1)
    set srcs = ( $sources )
  else
    set srcs = ( )
    set ok0 = 0
    set ok1 = 0
    echo "point $pct %: not held, no figure"
  end
  foreach src $srcs
    if $src = 1
      alter rsrc = 1e12
      alter rbvd = 1.2e3
      alter cbvd0 = 22e-12
      set sfx = _bvd
    else
      alter rsrc = 1.2e3
      alter rbvd = 1e12
      alter cbvd0 = 1e-18
      set sfx = ""
    end
.include $ROOT/benches/lib/loopgain.ctl
    alter @iin[acmag] = 1
    ac dec 40 1e6 1e9
    let zdb = db(v(out))
    meas ac z3 find zdb at=3e6
    let zrel = zdb - z3
    let fbw = -1
    meas ac fbw when zrel=-3 fall=1 from=3e6
    let bwm = fbw/1e6
    alter @iin[acmag] = 0
    set outp = ( )
    set okp = 1
    if $lgok = 1
      set outp = ( ugf{$at}{$sfx}_mhz $ugv pm{$sfx}_deg $pmv )
    else
      set okp = 0
      echo "point $pct % source{$sfx}: the loop gain never falls through 1: no margin"
    end
    if fbw gt 0
      set outp = ( $outp bw{$sfx}_mhz $&bwm )
    else
      set okp = 0
      echo "point $pct % source{$sfx}: no -3 dB point below 1 GHz"
    end
    if $src = 1
      set outl1 = ( $outl1 $outp )
      if $okp = 0
        set ok1 = 0
      end
    else
      set outl0 = ( $outl0 $outp )
      if $okp = 0
        set ok0 = 0
      end
    end
  end
end

* the rows are judged over all the points: a source with a point missing prints none of its figures
foreach src $sources
  if $src = 1
    set okp = $ok1
    set outl = ( $outl1 )
  else
    set okp = $ok0
    set outl = ( $outl0 )
  end
  if $okp = 1
    set i = 1
    while $i lt $#outl
      let j = $i + 1
      set j = $&j
      echo "$outl[$i] = $outl[$j]"
      let i = $i + 2
      set i = $&i
    end
  else
    echo "loop: a point or a figure of source $src is missing, so this run prints no figure of that source"
  end
end
