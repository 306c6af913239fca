# Frozen points at ss_cold: no operating point, then a wrong one

Found in: signoff sim span and loop at ss_cold (schematic, second pass of the core): the frozen
points' operating points failed (gmin and source stepping); the fallback, a 200 us transient from
zero, then ended with OUT at the rail and V0 at 0.20 V, and the hold check read 106 to 290 mV.
The first cut's ss_cold runs failed the same way. Where the fallback itself failed, the loop bench
printed the previous point's figures again.

Cause: the frozen points set ITRIM to 0, so the comparators' mirrors, the kick stages and VEND's
diodes carried no current and had no level of their own. With ITRIM running the ops past the start
still fail in the channel, though not on the core alone; not separated yet. A likely part: a gate
held through 1 MOhm near its comparator's knee closes a loop of high gain (the kick switch stops
the gate's sink, which moves the gate through the hold). Holds of 1 kOhm changed nothing; 10 to 100 GOhm from every node
(`option rshunt`) converged at some points only and moved VEND by 0.18 V; more iterations, gmin or
source steps did not help (scratch copies of the span deck at ss_cold).

Attempts that did not help at ss_cold (scratch copies and single-corner runs, recorded for the
pending row): walking the holds from the last point to the next in 8 steps, then in steps of at
most 20 mV, and passing the span bench through the ramp's own states 12.5 % apart: the ops on the
way failed as well, each falling back to a 200 us transient, at about 4 minutes a loop point at
ss_cold.

Fix, in part: `freeze.ctl` keeps ITRIM at its trim and holds each node through 1 MOhm (130 times the
ramp cap's impedance at 3 MHz; the running sink's tens of mV are corrected by `hold.ctl`). With it
every frozen point converges at tt, ss_hot and ff_hot, on the core alone at every corner (core
bench, extracted: 0.003 mV at ss_cold), and at ss_cold in the channel at the ramp's start. Past the
start at ss_cold the channel's operating point still fails; `hold.ctl` no longer falls back to a
transient there, so such a point prints no figure at once (`tests/test_ctl.tcl` case
hold-op-failed), and the loop bench prints its rows' figures only when all nine points gave them.
Open: span, noise and the loop rows have no figure at ss_cold (`signoff/pending`).

Attempt: nodesets of every node from the transient (scratch, two ngspice passes, not adopted).
The reference failure is the noise bench at ss_cold (`signoff sim signoff/luzia.toml noise --corner
ss_cold`, extracted core, trim 0.933 uA). The hold's first op converged by dynamic gmin stepping,
the corrected one failed gmin and source stepping, and the 1 ns transient op left a ramp node
338.7 mV off, so no `in_pa` was printed. Pass one was a copy of that deck whose trimmed transient
stopped at 55 and 105 us (`stop when time = ...`). At each stop `wrnodev` wrote every node's
voltage as `.ic` lines, which were turned into 577 `.nodeset` lines (the hold sources' own nodes
left out). Pass two was the same netlist with those nodesets, ITRIM at the trim, and `freeze.ctl`
and `hold.ctl` as they stand:

- 100 %: both ops converged (dynamic gmin), the hold sat within 0.14 mV, |Zt| read 49.44 kOhm and
  the input noise 1.55 pA/rtHz.
- 50 %: three ops converged at the first Newton run, 0.0005 mV, |Zt| 5.84 kOhm. The bench's own hold
  at 50 % also held in pass one (0.0005 mV), so this point failed in earlier runs but not in this
  one, and only the 100 % point shows the effect of the nodesets.
- The same copy of the span deck on the schematic core (ss_cold, one pass, no nodesets) held at
  50 % and 100 % (0.0075 and 0.096 mV; 5.22 and 48.26 kOhm). The failure needs the extracted core.

Nodesets are netlist lines. ngspice's control language cannot set them on a loaded circuit, and
`wrnodev` writes only from a paused transient. One deck would therefore have to reload its circuit
at each point (`source` of a deck written with the nodesets, with every `alter` applied again), or
the bench would have to run as two ngspice passes. Neither is a small change to `hold.ctl` or
`freeze.ctl`. Both are left as they are, and the span bench was not rerun.

Attempt: holds of 100 kOhm (adopted in `freeze.ctl`). The loop bench at tt had printed no figure
because its 25 % point held to 6.4 mV only. A copy of that point with the hold's passes printed
(model bench's channel deck, tt, extracted core) showed VG1 stuck 6.5 mV under its hold while the
hold source rose each pass, with the comparator's output kk1 at 0.26 V: VG1 sat 7 mV above its
comparator's DC threshold, so the comparator's sink switch XMX1 carried part of the 80 nA sink and
pulled the gate as hard as the 1 MOhm hold could push (80 mV at most). With 100 kOhm the running
sink moves a gate 8 mV at most and the correction wins: the same point held within 0.0013 mV, and
the others within 0.002 mV, |Zt| at the start 0.4905 kOhm against 0.4906 with 1 MOhm. 100 kOhm is
still 13 times the ramp cap's impedance at 3 MHz. What this does at ss_cold, where the ops
themselves fail, is in the whole run that the README quotes.

Regression in the third pass: the frozen start at ss_cold, which held in the second pass, now lands
on another operating point 755 mV from the held levels (span bench at ss_cold, whole run of the
third pass), and a copy of the span bench with 1 MOhm holds reads the same 755 mV: the holds are
not the cause. The core changed twice in this pass (the ITRIM diode of 25 units, the replica's
follower sources); a run with the second one reverted was started and stopped for time, so the two
are not separated. span_100 and span_50 lose their ss_cold figures (`signoff/pending`).

Fix, fourth pass: exact holds (1 mOhm and 1 kH) and nodesets from the ramp (doc/notes/
bench_op_from_scratch.md): each point runs in an ngspice of its own, from every node's voltage in
the trimmed transient at its instant. At ss_cold (signoff sim, extracted core) the noise bench's
end point held and read 1.553 pA/rtHz, and the span bench held all four points: 39.38 dB in the
100 us window (0.5296 to 49.30 kOhm) and 39.48 dB in the 50 us one. The loop bench held its start
and not its 12.5 % point: dynamic gmin, true gmin and source stepping failed there (a singular
matrix at two nodes of the extracted core first), and the 1 ns transient that stands in for them
ends with the inductive holds open, 711 mV off, which the 5 mV check refuses. Open: the loop rows
at ss_cold (`signoff/pending`).

Attempt after the fourth pass's CI (scratch copies of the loop bench's point pass at ss_cold, the
ramp's node voltages of a rerun of its ramp pass): with KLU (`.option klu` before the nodesets) the
25 % point held from its own voltages, the 12.5 % point from the voltages at 7.5 us (an instant
typed 5 us early), the 37.5 % point from the voltages 0.5 us after its own and not from its own,
nor with 1 TOhm shunts besides (567 mV off). At tt's 50 % point KLU gave the same figures as
ngspice's own solver to 1e-4.

Fix: `point_pass` (`benches/lib/cmdbench.tcl`) tries a point that does not hold again with KLU,
then with KLU from the voltages 0.5 us later; the held levels stay the point's own. In the
`.ci/run` of 2de4b1d the loop bench at ss_cold held all nine points: 12.5 % at the third try, 25 %
at the second, 37.5 % at the third, the rest at the first, and the loop rows have ss_cold figures
(phase margin 75.6 deg worst, bandwidth 7.63 MHz, crossover 5.33 to 14.58 MHz). The model's loop at
held VD levels, which runs apart from these points, still held both states at 5 of its 8 levels.
