* LUZIA ramp pass of the frozen points (control snippet; signoff and benches/frozen.tcl inline it).
* Before: the deck's circuit with its ramp holds open, $tstart $tw $win $xp $xd, and $npts (the
* points, spread evenly from the window's start to its end). The ramp is trimmed at the corner and run
* again at its trim; the run pauses at each point (the first 200 ns after the START edge, once the
* switches and the release have settled; 10 ns after it left the start's operating point to gmin
* stepping, which failed at ss_cold) and wrnodev writes every node's voltage to ns_K.ic.
* After: itrim<win>_ua printed by trim.ctl, 'frozen: trimok tranok itrim vpin' (vpin: the pin's mean
* voltage during the trim) and, per point K,
* 'frozen K: pct vg1 vg2 vg3 vd' (the levels at the point's own instant).
.include $ROOT/benches/lib/trim.ctl

* TRIMMED RAMP, PAUSED AT EACH POINT
* reset takes the circuit back to time 0 (a pause must lie ahead of it) and drops every alter and
* the transient fallback of the operating point, which are set again
set itrv = $itr
let vpinv = vpin
set vpinv = $&vpinv
reset
alter iitrim dc = $itrv
optran 1 1 1 1u 200u 0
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
echo "frozen: $trimok $tranok $itrv $vpinv"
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
