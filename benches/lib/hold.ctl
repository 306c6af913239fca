* LUZIA hold of a frozen ramp point (control snippet; signoff inlines it where a deck .includes it).
* Before: freeze.ctl has run; $t1 $t2 $t3 $td are the voltages found on VG1..3 and VD at the instant
* frozen; $xp is the gates' hierarchical prefix (the core), $xd VD's node. Each node is held
* through its 1 MOhm at the voltage found: the running sink and the gates' leakage pull it tens of mV
* off, so each hold source is corrected by the node's error at the operating point, six times.
* After: $holdok (1 when the last operating point converged and every node sits within 5 mV of
* its voltage), hold_mv printed.
* each op starts from the last solution: from the second point on, the holds walk from the last
* point's voltages to this one's in steps of at most 20 mV, so that every op starts near its
* answer (ss_cold found no operating point in one step)
let w = @vh1[dc]
set w1 = $&w
let w = @vh2[dc]
set w2 = $&w
let w = @vh3[dc]
set w3 = $&w
let w = @vhd[dc]
set wd = $&w
if w gt 0
  let dmax = abs($t1 - $w1)
  let dmax = dmax + (abs($t2 - $w2) - dmax)*(abs($t2 - $w2) gt dmax)
  let dmax = dmax + (abs($t3 - $w3) - dmax)*(abs($t3 - $w3) gt dmax)
  let dmax = dmax + (abs($td - $wd) - dmax)*(abs($td - $wd) gt dmax)
  let nw = ceil(dmax/0.02)
  set nw = $&nw
  set kw = 1
  while $kw lt $nw
    let u1 = $w1 + $kw*($t1 - $w1)/$nw
    let u2 = $w2 + $kw*($t2 - $w2)/$nw
    let u3 = $w3 + $kw*($t3 - $w3)/$nw
    let ud = $wd + $kw*($td - $wd)/$nw
    alter vh1 dc = $&u1
    alter vh2 dc = $&u2
    alter vh3 dc = $&u3
    alter vhd dc = $&ud
    op
    let kn = $kw + 1
    set kw = $&kn
  end
end
alter vh1 dc = $t1
alter vh2 dc = $t2
alter vh3 dc = $t3
alter vhd dc = $td
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $t1 - v({$xp}.vg1)
  let n2 = @vh2[dc] + $t2 - v({$xp}.vg2)
  let n3 = @vh3[dc] + $t3 - v({$xp}.vg3)
  let nd = @vhd[dc] + $td - v($xd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
set opbefore = $curplot
op
strcmp opnew $curplot $opbefore
let e1 = abs(v({$xp}.vg1) - $t1)
let e2 = abs(v({$xp}.vg2) - $t2)
let e3 = abs(v({$xp}.vg3) - $t3)
let ed = abs(v($xd) - $td)
let emax = e1
let emax = emax + (e2 - emax)*(e2 gt emax)
let emax = emax + (e3 - emax)*(e3 gt emax)
let emax = emax + (ed - emax)*(ed gt emax)
let emax_mv = emax*1e3
echo "hold_mv = $&emax_mv"
* a node more than 5 mV off is not at the ramp's state (a clamp or a leak the hold cannot
* overcome): the deck prints no figure of this point
set holdok = 0
if $opnew = 0
  echo "hold: the operating point of this frozen point failed; no figure of it is printed"
else
  if emax lt 5e-3
    set holdok = 1
  else
    echo "hold: a ramp node sits $&emax_mv mV from the voltage found, or its voltage is unknown: this frozen point cannot be held; no figure of it is printed"
  end
end
