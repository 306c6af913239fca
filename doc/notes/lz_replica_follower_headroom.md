# lz_replica: the start followers' current sources are not saturated at ss (open)

Found in: lz_replica_dc.sp (schematic, VCM 0.40 V): VDD - VPRE1 is 0.233 V at ss_hot and 0.209 V at ss_cold
(the bound, 0.12 V, is met), but the followers' current sources MF1s..MF3s (W=2u L=2u PMOS units at 2.5 uA)
have VDS - vdss = -19 mV at ss_hot and -3 mV at ss_cold against the 50 mV asked; 0.16 V at tt, 0.31 V at
ff_hot. VPRED's source MD6 keeps 0.16 V or more.

Cause: PSP's vdss of the IB mirror unit at its current density is ~0.25 V at ss; the start level itself
fell (40 units, V* 0.21 V at ss_hot against 0.33 V in the first cut) but not by the 0.07 V more needed.

Fix: not done. Levers: follower sources of lower current density (a wider unit in a mirror of its own),
or more branch units (V* falls roughly as 1/N).

At the channel's VCM by corner (lz_replica_dc.sp, schematic; 0.322 V tt, 0.385 ss_cold, 0.343 ss_hot,
0.250 ff_hot) VDD - VPRE1 is 0.132 V at both ss corners and the margin read -79 mV at ss_cold and
-120 mV at ss_hot. A saturated source cannot keep 50 mV there: PSP's vdss of a PMOS at 2.5 uA, VDS
0.133 V, W=2u L=2u to W=48u falls to a floor of 0.105 V at 0 C and 0.134 V at 85 C (4 to 5 UT), so
the best margin at ss_hot is about 0 mV.

Fix (third pass): MF1s..MF3s are 2 x W=16u L=1u each, gated from their own diode MFB (2 x W=16u
L=1u) fed by MFN, a copy of the NMOS diode MD3 (W=2u L=2u): 1.5 to 1.9 uA a follower instead of 2.1 to
2.5 uA, at a current density 12 times lower. Two devices of W=16u, not one of W=32u: the kit's model
gives the wider device a higher VSG at the same current. lz_replica_dc.sp (schematic):

| corner | VDD - VPRE1 (V) | VDS - vdss before (mV) | after (mV) | VPRE1 moved (mV) |
|---|---|---|---|---|
| tt | 0.345 | 123 | 236 | -0.13 |
| ss_cold | 0.132 | -79 | 33 | -0.07 |
| ss_hot | 0.132 | -120 | 4.6 | -0.11 |
| ff_hot | 0.531 | 284 | 402 | -0.22 |

V0 and VPRED do not move (0.1 mV); the replica draws 38.5 uA at tt (39.1 before). The sources now
stay saturated at every corner, 4.6 mV at ss_hot against the 50 mV asked, which the floor above
rules out. The follower's gain nears one once its source is saturated, so the servo loop
(replicaloop, leaf schematics) reads 60.2 deg at ss_cold (70.5 before), 77.1 at tt, 78.9 at ss_hot,
80.4 at ff_hot. Startup bench at ss_cold (sch+ext): row 52.5 us, VPRE1..3 and VG1..3 settled by
19.7 us.
Drawn in layout/lz_core.tcl (the eight W=16u devices in pmisc, MFN in nrep); `signoff run
signoff/luzia_core.toml`: DRC 0, LVS match (331 devices), span_100 39.91 to 40.26 dB, the layout
fault caught: SIGNOFF PASS, 0.203 mm2. The core bench's trims moved +0.6 % with the redrawn core
(tt 0.975 uA, ss_cold 0.948, ss_hot 1.310, ff_hot 1.111; branch 3 crossing VEND 0.6 us later at tt)
and not at all on the schematic (`--schematic`, tt: 0.9374 against 0.9378 uA): the new wiring moves
the ramps' coupling into VEND (lz_replica_vend_settling.md).
