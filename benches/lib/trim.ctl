* LUZIA trim at the corner (control snippet; signoff inlines it where a deck .includes it).
* Before: $tstart (START edge, s), $tw (window, s), $win (a tag for the figure name), $xp (the
* hierarchical prefix of the ramp nodes, xdut.xl or xdut); START pulses at tstart; no input;
* the frozen-point holds open. The ramp runs alone at ITRIM = 1 uA; the last branch's gate (the
* latest of VG1..3 to fall through it) reaches its end level VEND (the replica's level a few n UT
* under the off level V0), at tlast. ITRIM is scaled so that this happens at the window's end; the
* 10 MOhm of the pin's source carries vpin/10 MOhm that the pin never sees, so that part is kept.
* After: $itr (A, already applied to iitrim), $trimok (1 when every gate reached VEND and the trim
* lies within the pin's 0.7 to 1.4 uA),
* and the figure itrim<win>_ua printed.
alter iitrim dc = 1e-6
* scalars in the const plot, so that they are seen from the plots of later analyses
setplot const
let tsim = $tstart + 1.6*$tw
let tmax = $tw/400
tran $&tmax $&tsim
let e1 = v({$xp}.vg1) - v({$xp}.vend)
let e2 = v({$xp}.vg2) - v({$xp}.vend)
let e3 = v({$xp}.vg3) - v({$xp}.vend)
* a crossing that is not found must not be passed over: each starts at -1 and stays there
let c1 = -1
let c2 = -1
let c3 = -1
meas tran c1 when e1=0 fall=1
meas tran c2 when e2=0 fall=1
meas tran c3 when e3=0 fall=1
let tlast = c1
let tlast = tlast + (c2 - tlast)*(c2 gt tlast)
let tlast = tlast + (c3 - tlast)*(c3 gt tlast)
meas tran vpin avg v(itrim) from=$tstart to=$&tsim
let ieff = 1e-6 - vpin/10e6
let itrv = ieff*(tlast - $tstart)/$tw + vpin/10e6
set itr = $&itrv
let itr_ua = itrv*1e6
echo "itrim{$win}_ua = $&itr_ua"
let found = (c1 gt 0) and (c2 gt 0) and (c3 gt 0)
let inrange = (itrv gt 0.7e-6) and (itrv lt 1.4e-6) and found
if inrange
  set trimok = 1
else
  set trimok = 0
  echo "trim {$win}: a gate never reached VEND within 1.6 windows, or ITRIM = $&itr_ua uA falls outside the pin's 0.7 to 1.4 uA: no figure of this window is printed"
end
alter iitrim dc = $itr
