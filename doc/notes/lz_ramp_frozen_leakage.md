# lz_ramp: what conducts at 85 C: stopped sinks, the clamp bias, kicked gates and the network's gates

Found in: the first cut's frozen points at ff_hot (held to 57 mV only, doc/design_review.rst S1) and
lz_ramp_law.sp at ff_hot (schematic): a W=1u L=2u sink unit at VGS = 0 passed 6.0 nA at ff_hot.

Cause: at ff, 85 C the sink units are not off at ITRIM = 0; the first cut's clamp bias stayed up on that
leakage. In the second pass two more: a kicked gate ran on down to VSS under its sink, where its stopped
sink and the junctions change steeply with the node (VG1 at 50 % held to 15 mV, VG2 at 75 % to 30 mV, kick
4/14 of the node taking it under VSS at 1.32 V); and the long network unit's gate current at the start
level (~0.18 nA a unit at 0.79 V, VCM 0.25 V).

Fix: no clamps on VG1..3; the VD clamp's K follows VEND through a PMOS at ~5 nA; the sink unit is W=0.3u
L=10u (3 % of its current at ITRIM = 0 at ff_hot); the kick stops its branch's sink (a switch on the kick
inverter's output), and the kick is 3/14 and 3/13 of nodes 1 and 2, so a kicked gate rests ~0.25 V under
its knee, above VSS at every corner.

lz_ramp_law.sp at ff_hot, 100 us window (50 us in brackets), hold corrected six times as the sign-off
snippet: hold errors <= 3.4 mV at every point and node but VG1 at 25 % of the 50 us window (38.6 mV, the
gate at its knee); leakage into the nodes at the 0 % point 1.8, 4.1 and 4.9 % of the running sinks of VG1,
VG2 and VG3 (0.9, 2.0, 2.4 %), <= 1.8 % from 25 % on. At tt and ss_hot every hold is within 0.01 mV and
every leakage <= 0.9 %.

Open: at ff_hot the network's gate current at the start level is over 2 % of the sinks of VG2 and VG3. It
falls ~2.5 times for each 0.1 V the gate comes down; to hold 2 % at the start the sinks of VG2 and VG3 (and
their caps) would have to grow 2 to 2.5 times, ~17 more unit caps. The 38.6 mV hold at the knee is open.
