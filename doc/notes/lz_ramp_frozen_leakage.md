# lz_ramp: what conducts at 85 C: the stopped sinks and the clamp bias

Found in: the first cut's frozen points at ff_hot (held to 57 mV only, doc/design_review.rst S1) and
lz_ramp_law.sp at ff_hot (schematic); off.sp (scratch): one W=1u L=2u sink
unit at VGS = 0, VDS 0.5 V passes 0.17 nA at tt, 0.54 nA at ss_hot and 6.0 nA at ff_hot; two in series
2.5 nA at ff_hot; a PMOS unit at VSG = 0 0.1 nA.

Cause: with ITRIM = 0 the ITRIM node sits at 0 V, but the long, low-threshold sink units are not off at
ff, 85 C: every stopped sink still carries 5 to 16 % of its running current. The first cut's clamp bias K
came from the same mirror and stayed up on that leakage, so the clamps went on conducting near their
level, steeply with the node voltage, which a corrected hold cannot follow.

Fix: no clamps on VG1..3 (the kick and the sink take a gate down once its branch is done; nothing holds
it at a level); the VD clamp's K follows VEND through a PMOS at ~5 nA and its follower is W=0.15u
L=0.13u; the comparators' turn-off is a capacitor, with no DC path; the devices on the gates (comparator
gates, kick caps, precharge PMOS) leak < 0.3 % of the sinks. The stopped sinks' residual current is
nearly constant (their stacks stay saturated), which the corrected hold takes: lz_ramp_law.sp prints
the leakage into each node apart from its own stopped sink, that sink's residual current and the hold
error at each frozen point.

Open (lz_ramp_law.sp at ff_hot, VCM 0.40 V): the holds meet 5 mV except VG1 at the 50 % point (45 mV at
100 us, 74 mV at 50 us: the gate sits near 0 V after its kick, where its stopped sink's residual current
changes steeply with the node), VD at 75 and 100 % (15 mV) and VG2 at 100 % in the 50 us window (7 mV).
Leakage into the gates stays <= 0.9 % except VG2 at the start (2.4 % of its 1/3-unit sink: 19 units' gate
current at VPRE); VD receives 13 % of its sink at the window's end from the VD clamp, whose level at
ff_hot (VD stops at 0.397 V) is at the end of VD's law (0.398 V): the clamp needs to sit lower at ff.
