* LUZIA ramp pass of the frozen points (control snippet; signoff and benches/frozen.tcl inline it),
* in two ngspice runs. Before: the deck's circuit with its ramp holds open, $tstart $tw $win $xp
* $xd. With $trimrun = 1: the ramp is trimmed at the corner (trim.ctl), and 'ramp trim: trimok
* itrim vpin' printed (vpin: the pin's mean voltage during the trim); the operating point at the
* trim, START low, is written to op0.txt for the next run's nodesets. With $trimrun = 0, $itr and
* $npts (the points, spread evenly from the window's start to its end): the ramp runs at its trim,
* every node's voltage at every step goes to ramp_nodes.txt (benches/lib/cmdbench.tcl takes the
* points' nodesets from it), and 'ramp run: tranok tstart tw' and, per point K, 'frozen K: pct vg1
* vg2 vg3 vd' (the levels at the point's own instant) are printed. The trim runs apart so that the
* trimmed run starts from the trim's operating point: at ss_cold that run's own failed, and its
* transient stand-in too. A run paused at each point (stop, wrnodev, resume) stopped short at
* ss_cold after a resume.
if $trimrun = 1
.include $ROOT/benches/lib/trim.ctl
  let vpinv = vpin
  echo "ramp trim: $trimok $itr $&vpinv"
* the operating point at the trim, START low, for the trimmed run's nodesets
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
  tran $&tmax $&tstop
* written before any vector of this script joins the plot
  set wr_singlescale
  set wr_vecnames
  wrdata ramp_nodes.txt all
.include $ROOT/benches/lib/tranok.ctl
  echo "ramp run: $tranok $tstart $tw"
  if $tranok = 1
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
end
