* LUZIA hold of a frozen ramp point (control snippet; signoff inlines it where a deck .includes it).
* Before: freeze.ctl has run; $t1 $t2 $t3 $td are the voltages found on VG1..3 and VD at the instant
* frozen; $xp is the gates' hierarchical prefix (the core), $xd VD's node. Each node is held
* through its 100 kOhm at the voltage found: the running sink and the gates' leakage pull it a few mV
* off, so each hold source is corrected by the node's error at the operating point, up to six times.
* After: $holdok (1 when every op converged and every node sits within 5 mV of its voltage),
* hold_mv printed.
* a failed op is not replaced by a transient one here: the point is voided instead (at ss_cold the
* transient fallback landed with OUT at the rail, and took minutes)
optran 1 1 1 1n 1n 0
alter vh1 dc = $t1
alter vh2 dc = $t2
alter vh3 dc = $t3
alter vhd dc = $td
set opok = 1
set opfail = 0
set go = 1
foreach pass 0 1 2 3 4 5 6
  if $go = 1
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
    set emv = 1000
    let emax_mv = emax*1e3
    set emv = $&emax_mv
* an op that failed leaves no plot, or the nodes far from any hold (0.2 V is twenty times the
* largest pull of a running sink through 100 kOhm)
    set opok = 0
    if $opnew = 0
      set opfail = 1
    else
      if $emv lt 200
        set opok = 1
      end
    end
* corrections stop once every node is within 0.5 mV
    set go = 0
    if ($opok = 1) and ($pass lt 6)
      if $emv ge 0.5
        set go = 1
      end
    end
    if $go = 1
      let n1 = @vh1[dc] + $t1 - v({$xp}.vg1)
      let n2 = @vh2[dc] + $t2 - v({$xp}.vg2)
      let n3 = @vh3[dc] + $t3 - v({$xp}.vg3)
      let nd = @vhd[dc] + $td - v($xd)
      alter vh1 dc = $&n1
      alter vh2 dc = $&n2
      alter vh3 dc = $&n3
      alter vhd dc = $&nd
    end
  end
end
* the decks' own fallback for the operating points of their transients
optran 1 1 1 1u 200u 0
echo "hold_mv = $emv"
* a node more than 5 mV off is not at the ramp's state (a clamp or a leak the hold cannot
* overcome): the deck prints no figure of this point
set holdok = 0
if $opfail = 1
  echo "hold: an operating point of this frozen point failed; no figure of it is printed"
else
  if $emv lt 5
    set holdok = 1
  else
    echo "hold: a ramp node sits $emv mV from the voltage found: this frozen point cannot be held; no figure of it is printed"
  end
end
