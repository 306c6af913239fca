* LUZIA hold of a frozen ramp point (control snippet; signoff inlines it where a deck .includes it).
* Before: freeze.ctl has run; $t1 $t2 $t3 $td are the voltages found on VG1..3 and VD at the instant
* frozen; $xp is the ramp nodes' hierarchical prefix. Each node is held through its 100 MOhm at
* the voltage found: the gates' leakage (about 0.4 nA on VG1 at tt) would pull a node tens of mV
* off through 100 MOhm, so each hold source is corrected by the node's error at the
* operating point four times.
alter vh1 dc = $t1
alter vh2 dc = $t2
alter vh3 dc = $t3
alter vhd dc = $td
foreach pass 1 2 3 4
  op
  let n1 = @vh1[dc] + $t1 - v({$xp}.vg1)
  let n2 = @vh2[dc] + $t2 - v({$xp}.vg2)
  let n3 = @vh3[dc] + $t3 - v({$xp}.vg3)
  let nd = @vhd[dc] + $td - v({$xp}.vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = abs(v({$xp}.vg1) - $t1)
let e2 = abs(v({$xp}.vg2) - $t2)
let e3 = abs(v({$xp}.vg3) - $t3)
let ed = abs(v({$xp}.vd) - $td)
let emax = e1
let emax = emax + (e2 - emax)*(e2 gt emax)
let emax = emax + (e3 - emax)*(e3 gt emax)
let emax = emax + (ed - emax)*(ed gt emax)
let emax_uv = emax*1e6
echo "hold: largest ramp-node error $&emax_uv uV"
* A node more than 0.1 V from its voltage is not at the ramp's state (at ss_cold the clamps and the
* collapsed bias points hold the gates elsewhere): the run stops here with no figure, rather than
* measure a state the ramp never had.
if emax gt 0.1
  echo "hold: a ramp node sits $&emax_uv uV from the voltage found: this frozen point cannot be held; no figure is printed"
  quit 1
end
