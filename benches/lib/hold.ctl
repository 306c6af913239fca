* LUZIA hold of a frozen ramp point (control snippet; signoff inlines it where a deck .includes it).
* Before: freeze.ctl has run; $t1 $t2 $t3 $td are the voltages found on VG1..3 and VD at the instant
* frozen; $xp is the gates' hierarchical prefix (the core), $xd VD's node. Each node is held at the
* voltage found through its hold (1 mOhm and 1 kH in series to its source): exact at DC, so the
* running sinks and the gates' leakage cannot pull it off and one operating point does, and over
* 600 MOhm from 100 kHz up, so that every AC path is the ramp's own.
* After: $holdok (1 when the operating point converged and every node sits within 5 mV of its
* voltage), hold_mv and hold_na (the largest current a hold carries) printed.
* a failed op is not replaced by a transient one here: the point is voided instead (at ss_cold the
* transient fallback landed with OUT at the rail, and took minutes)
optran 1 1 1 1n 1n 0
alter vh1 dc = $t1
alter vh2 dc = $t2
alter vh3 dc = $t3
alter vhd dc = $td
set opbefore = $curplot
op
* strcmp gives 0 when the op left no plot of its own
strcmp opnew $curplot $opbefore
set emv = 1000
set ihn = 0
if $opnew ne 0
  let e1 = abs(v({$xp}.vg1) - $t1)
  let e2 = abs(v({$xp}.vg2) - $t2)
  let e3 = abs(v({$xp}.vg3) - $t3)
  let ed = abs(v($xd) - $td)
  let emax = e1
  let emax = emax + (e2 - emax)*(e2 gt emax)
  let emax = emax + (e3 - emax)*(e3 gt emax)
  let emax = emax + (ed - emax)*(ed gt emax)
  let emax_mv = emax*1e3
  set emv = $&emax_mv
  let j1 = abs(i(vh1))
  let j2 = abs(i(vh2))
  let j3 = abs(i(vh3))
  let jd = abs(i(vhd))
  let jmax = j1
  let jmax = jmax + (j2 - jmax)*(j2 gt jmax)
  let jmax = jmax + (j3 - jmax)*(j3 gt jmax)
  let jmax = jmax + (jd - jmax)*(jd gt jmax)
  let jmax_na = jmax*1e9
  set ihn = $&jmax_na
end
* the decks' own fallback for the operating points of their transients
optran 1 1 1 1u 200u 0
echo "hold_mv = $emv"
echo "hold_na = $ihn"
* a node more than 5 mV off is not at the ramp's state: the deck prints no figure of this point
set holdok = 0
if $opnew = 0
  echo "hold: an operating point of this frozen point failed; no figure of it is printed"
else
  if $emv lt 5
    set holdok = 1
  else
    echo "hold: a ramp node sits $emv mV from the voltage found: this frozen point cannot be held; no figure of it is printed"
  end
end
