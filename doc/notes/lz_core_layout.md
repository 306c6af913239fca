# lz_core layout: failures met while drawing and extracting the core

These were found by the sign-off run of `signoff/luzia_core.toml` (drc, lvs) on the first drawings
of `layout/lz_core.tcl`, and by the first runs of the core bench. Each is fixed in the script or the
bench as it stands.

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
10 to 40 nA. The ff_hot run then takes 33 s.

## Span at ff_hot (open)

Seen: span100_db 36.28 dB at ff_hot on the extracted core (core bench, signoff run of
luzia_core.toml: tt 38.30, ss_cold 38.41, ss_hot 38.53 dB); the schematic core reads 36.12 dB there
(tt 38.06, ss_cold 38.15, ss_hot 38.33). The frozen points at ff_hot are held to 35 mV (start) and
11 mV (end) only.

Cause: as in the channel (lz_ramp_window_end.md): the last branch's tail still conducts at the
window's end at 85 C, and the clamps conduct at the frozen levels. The branch count and end
levels are being resized in the leaf cells; the core's drawing follows them by its counts.
