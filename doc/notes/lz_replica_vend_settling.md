# lz_replica: VEND settled slowly after power-up

Found in: lz_replica_dc.sp (schematic, VDD ramped from 0 in 2 us, VCM 0.40 V): 60 us after power-up VEND read
0.479 V at tt where the operating point gives 0.456 V; lz_core_startup.sp (second pass, VDD ramped in 10 us
as the channel's start-up bench, tt, VCM 0.322 V): VEND within 5 mV of its final value only at 124.5 us, K
(the VD clamp's gate, a follower from VEND) at 125.4 us, with START low and high.

Cause: VEND is 24 diode units at ~1.2 nA: once the start-up follower from V0 lets go, the last tens of mV
move at the diodes' current into the node's capacitance. That was 1 pF of filter, then the gate of the VD
clamp bias follower MK3 in lz_ramp (W=64u L=4u, 256 um2 of gate).

Fix: VEND's filter is 0.15 pF and MK3 is W=16u L=1u (16 um2): lz_core_startup.sp at tt reads VEND settled at
44.7 us and K at 55.7 us (START low and high); V0 32.6 us, VPRED 23.2 us, VPRE1..3 9.9 us, VG1..3 13.9 us and
VD 25.2 us (START low). The shorter MK3 has a lower threshold: K is 0.524 V at tt, 0.13 V lower than with the
64u/4u device, so the VD clamp stops VD ~0.13 V lower after the window. The other corners were not run.

Third pass, ss_cold (startup bench, `signoff sim signoff/luzia.toml startup --corner ss_cold`, sch+ext):
VEND within 5 mV at 206.9 us (START low) and 236.0 us (START high), the startup row itself 52.6 us.
The start-up follower MEU leaves VEND near V0 - 0.31 V, 0.14 V under its level (0.487 V); the rest
comes at the diodes' 1.0 nA into the node: 1.1 mV/us near 0.43 V with CE1, 1.55 mV/us without it,
so the extracted node holds ~0.37 pF besides CE1's 0.16 pF (wcs), most of it wiring: the schematic
alone settles in 119.5 us (lz_core_startup.sp, START low). With START high the falling ramps pull
VEND down through the wiring first (to 0.20 V at 20 us).

Attempt: CE1 removed (schematic and layout). VEND settles at 84.9 us (START low) and 161.6 us (START
high), the level unmoved (0.4874 V against 0.4871 V at START high); moving VEND's gate track beside
V0, away from VG2 and VG3, gave 116.5 and 140.7 us. Not kept: START high stays past 100 us, and
without CE1 the node takes the ramps' coupling with less to hold it.

MEU cannot lift VEND closer: it already carries 10 % of VEND's current at tt and all of it at ff_hot
(1.66 nA against 1.63 nA from ME4, lz_core_startup.sp), so a lower-threshold follower would move
the level. What is left: a start-up path switched off by a level that does not rest on VEND itself,
or twice the VEND current into 48 units (the wiring's share of the node's capacitance halves; the
branch row grows by ~140 um).
