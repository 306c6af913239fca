# lz_core layout: failures met while drawing and extracting the core

These were found by the sign-off run of `signoff/luzia_core.toml` (drc, lvs) on the drawings of
`layout/lz_core.tcl`, first cut and second pass, and by the runs of the core bench. Each is fixed in
the script or the bench as it stands.

## Floating bottom plates (lvs)

Seen: lvs counted 23 MIM caps in the layout against 11 in the schematic; most ramp and bootstrap
units of the VG1, VG3 and VD caps had their bottom plate on a net of its own.

Cause: each bottom-plate tab sits a quarter of the unit's width in from its edge. For the 21.25 um
and 19.95 um unit cells that point is off the 5 nm grid, and the 0.2 um via4 square around it was
rounded to less than a cut plus its border, so Magic wrote no Via4 cut.

Fix: every coordinate is snapped to the 5 nm grid before it reaches Magic, and the tab's place is
computed on the grid.

## Contacts at the ring's corners (drc)

Seen: Cnt.b (contact space 0.18 um) at the corners of the substrate rings around the branch row
and the sink array.

Cause: the vertical sides of each ring carried their contact rows into the horizontal sides, so
two rows of cuts crossed.

Fix: the contact rows of the vertical sides stop 0.3 um short of the horizontal sides.

## VD held on a node of its own (core bench)

Seen: the first core bench printed VD at 0 V at the frozen points.

Cause: VD is a port of lz_core, so `xdut.vd`, which the hold snippet reaches, named a new node
that only the hold resistor touched.

Fix: the bench names its VD node `xdut.vd`, so the snippet holds the core's own output.

## The trim found no time (core bench)

Seen: `itrim100_ua` came out empty and ngspice reported `&tsim: no such variable`.

Cause: the bench ran an `op` before the trim snippet, so the snippet's vectors were made in that
plot and were out of sight once its transient began.

Fix: the bench returns to the const plot (`setplot const`) before it includes the snippet.

## The START edge at ff_hot (core bench)

Seen: the core bench at ff_hot on the extracted netlist did not finish within signoff's 30
minutes, though the same deck finished in 30 s on the schematic and on an earlier drawing.

Cause: ngspice crawled through the 2 ns START edge in steps of a few tenths of a picosecond with
many rejected steps; the extracted nets of the sinks and switches (small capacitances on nodes fed
by tens of nA) made the edge stiff. It depended on the exact drawing and even on the stop time.

Fix: the bench sets `rshunt=1e12`, 1 TOhm from every node to ground, at most 1 pA against sinks of
10 to 40 nA. The ff_hot run then took 33 s (first cut); the second pass's takes 92 s (signoff run of
luzia_core.toml).

## Dummy units on a net of their own (lvs, second pass)

Seen: lvs counted two NMOS more in the layout than in the schematic, each with a source/drain on an
unmatched net at the ends of the branch row.

Cause: the end dummies were drawn as back-to-back units with their shared middle left inside, so
each dummy's middle diffusion was a net of its own and the dummies no longer had every terminal on
VSS, which lvs drops.

Fix: the dummies' middle joints are brought out to VSS like their gates and ends.

## Inner joints of the W=0.3u sink stacks (drc, second pass)

Seen: M1.d (metal1 area 0.09 um2) at the 50 inner joints of the sink stacks; then, with a metal1 tab
of 0.6 um centred on the joint, M1.b (0.18 um space) at 100 places.

Cause: a stack is drawn as units on shared diffusion, and an inner joint has no wire; on a 0.3 um
wide unit the contact's own metal1 is under the minimum area. The first tab reached within 0.08 um
of the gate's metal1 strip, which runs along the top of each 10 um gate.

Fix: the tab runs 0.55 um down from the contact and 0.08 um up, on narrow devices only.

## The kick late on the extracted core (core bench, second pass)

Seen: on the first extracted second pass the trim at tt read 1.203 uA against 0.902 uA on the
schematic core (core bench, tt), and VG1 ended the window at -67 mV against +263 mV. At 1 uA, VG1
crossed VEND at t = 47.9 us (START at 5 us), against 33.7 us on the schematic.

Cause: each comparator's output qa and its mirror node pa are fed by tens of nA. With the
comparators' tails, reference and kick sinks in the common sink array and the comparator rows
between the PMOS rows and the caps, qa ran on spines of ~400 um beside pa and the other qa, and
on tracks across whole rows: ~300 fF of wire against the 24 fF of its cap, so each comparator
slewed and kicked tens of us late. With the extracted capacitances on qa and pa removed, the same
netlist trimmed at 0.903 uA and VG1 crossed VEND at 33.5 us.

Fix: the sink array holds the four ramp sinks, the kick pull-up's bias and the ITRIM diode only.
Each comparator has a row of its own with its tail, reference and kick sinks and its 30 fF beside
its outputs' devices, its PMOS in the next row set over them, and qa and pa on spines just left of
their first terminal. qa now carries 15 fF of wire and pa 23 to 25 fF (extracted); the trim at tt
reads 0.932 uA and VG1 crosses VEND at 35.0 us.

## Frozen points not held (core bench, second pass)

Seen: the frozen start at tt sat 184 mV (schematic) and 342 mV (extracted) from its voltage, yet
span100_db was printed; the bench also warned "vector tstop is not available".

Cause: with ITRIM at 0 the operating point of the second pass's core often fails (gmin and source
stepping), and ngspice's fallback, a 200 us transient, is short against the holds' 100 MOhm on
~7 pF (0.7 ms); with the fallback at 1 ms, passes that converged and passes that fell back
disagreed, and the start point still sat 64 mV off at tt. The figure was printed because the bench
judged only the second hold, and the transient's check read a stop time kept in the trim's plot,
out of its sight.

Fix: both holds are judged and the stop time is kept in a variable every plot sees
(`tranok.ctl`). The frozen points then moved to the channel benches' snippets as they stand
(doc/notes/bench_frozen_op_ss_cold.md): ITRIM kept at its trim, holds of 1 MOhm, no transient
fallback inside the hold. With them the core bench holds every point directly (single-corner runs
of the core bench, extracted: span100_db 40.22 dB at tt, 40.26 at ss_cold, 40.24 at ss_hot, 39.96
at ff_hot; holds within 0.004 mV).

## Figures of the second pass

Core bench (benches/core.sp), 100 us window, trimmed at each corner; extracted core from the
signoff run of luzia_core.toml (drc, lvs and the layout fault passed), schematic core from
`signoff sim signoff/luzia_core.toml core --schematic`:

| corner | span100_db extracted | schematic | itrim100_ua extracted | schematic |
|---|---|---|---|---|
| tt | 40.22 | 40.16 | 0.932 | 0.902 |
| ss_cold | 40.26 | 40.21 | 0.907 | 0.881 |
| ss_hot | 40.24 | 40.24 | 1.253 | 1.218 |
| ff_hot | 39.89 | 39.92 | 1.062 | 1.019 |

The trim reads 3 to 4 % higher on the extracted core: the 15 to 25 fF left on each comparator's qa
and pa still delay the kicks by ~1 us. These figures were taken with the earlier frozen points
(ITRIM at 0, a 5 ms transient fallback). The drawn core is 371 x 542 um (0.20 mm2).
