* LUZIA loop at one frozen ramp point (control snippet; signoff and benches/frozen.tcl inline it).
* Before: the deck's circuit (luzia_loop as xdut, the loop break vinj/iinj, the resonant element
* rbvd lbvd cbvd cbvd0 off, the ramp holds, the point's nodesets), $xp $xd $vsup, and from
* benches/frozen.tcl $pct (the point, % of the window), $itr (ITRIM, A), $t1 $t2 $t3 $td (the levels
* to hold) and $nsrc (1: the resistive source; 2: then the resonant element).
* After: ugf[_start][_bvd]_mhz, pm[_bvd]_deg and bw[_bvd]_mhz printed, each where the point gives it.
alter iitrim dc = $itr
.include $ROOT/benches/lib/freeze.ctl
.include $ROOT/benches/lib/hold.ctl
if $pct = 0
  set at = _start
else
  set at = ""
end
* a point that is not held gets no analysis: its operating points would take the slow way
set src = 0
if $holdok = 0
  set src = $nsrc
  echo "point $pct %: not held, no figure"
end
while $src lt $nsrc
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
  if $lgok = 1
    echo "ugf{$at}{$sfx}_mhz = $ugv"
    echo "pm{$sfx}_deg = $pmv"
  else
    echo "point $pct % source{$sfx}: the loop gain never falls through 1: no margin"
  end
  if fbw gt 0
    echo "bw{$sfx}_mhz = $&bwm"
  else
    echo "point $pct % source{$sfx}: no -3 dB point below 1 GHz"
  end
  let ss = $src + 1
  set src = $&ss
end
