* LUZIA ramp pass of the frozen points (control snippet; signoff and benches/frozen.tcl inline it),
* in two ngspice runs. Before: the deck's circuit with its ramp holds open, $tstart $tw $win $xp
* $xd. With $trimrun = 1: the ramp is trimmed at the corner (trim.ctl), and 'ramp trim: trimok
* itrim vpin' printed (vpin: the pin's mean voltage during the trim). With $trimrun = 0, $itr and
* $npts (the points, spread evenly from the window's start to its end): the ramp runs at its trim
* and pauses at each point, where wrnodev writes every node's voltage to ns_K.ic; the first pauses
* 200 ns after the START edge, once the switches and the release have settled (10 ns after it left
* the start's operating point to gmin stepping, which failed at ss_cold). Then 'ramp run: tranok'
* and, per point K, 'frozen K: pct vg1 vg2 vg3 vd' (the levels at the point's own instant).
* The trim runs apart because a pause must lie ahead of the circuit's time, and a reset in between
* left the operating point of the run at ss_cold to a transient that failed. The trim's run writes
* the operating point at the trim (op0.txt), from which the paused run's own converges: a pause
* ahead also stops the transient that stands in for a failed operating point.
if $trimrun = 1
.include $ROOT/benches/lib/trim.ctl
  let vpinv = vpin
  echo "ramp trim: $trimok $itr $&vpinv"
* the operating point at the trim, START low, for the paused run's nodesets
  set opbefore = $curplot
  op
  strcmp opnew $curplot $opbefore
  if $opnew ne 0
    print all > op0.txt
  end
else
  alter iitrim dc = $itr
  let tmax = $tw/400
  let tend = $tstart + $tw
  let tstop = tend + 1e-6
  set tstopv = $&tstop
  let nseg = $npts - 1
  set nseg = $&nseg
  set k = 0
  while $k lt $npts
    let tk = $tstart + $k*$tw/$nseg
    let tk = tk + 200e-9*(tk lt ($tstart + 200e-9))
    stop when time = $&tk
    let kk = $k + 1
    set k = $&kk
  end
  tran $&tmax $&tstop
  set k = 0
  while $k lt $npts
    let kk = $k + 1
    set k = $&kk
    wrnodev ns_{$k}.ic
    resume
  end
.include $ROOT/benches/lib/tranok.ctl
  echo "ramp run: $tranok"
  set k = 0
  while $k lt $npts
    let tk = $tstart + $k*$tw/$nseg
    let pct = 100*$k/$nseg
    set pctv = $&pct
    meas tran h1 find v({$xp}.vg1) at=$&tk
    meas tran h2 find v({$xp}.vg2) at=$&tk
    meas tran h3 find v({$xp}.vg3) at=$&tk
    meas tran hd find v($xd) at=$&tk
    let kk = $k + 1
    set k = $&kk
    echo "frozen $k: $pctv $&h1 $&h2 $&h3 $&hd"
  end
end
