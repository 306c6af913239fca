# lz_ramp: the transient stopped at a turn-off ("timestep too small", node ib)

Found in: lz_ramp_law.sp at tt (SPEED high) and at ss_cold (SPEED low), schematic: the trim's transient stopped at the instant a comparator flipped.

Cause: the comparator output QA was a node of a few fF between two current sources inside a loop of
gain > 1 (kick, gate, comparator); the step control could not follow it. Extra capacitance on QA or on
the tail node let every case pass.

Fix: a 30 fF MIM cap on each QA (~0.5 us flip) and wire-load estimates on the tail and reference-side
drain. The benches put 15 fF on IB, the bias wire the channel has. The channel's benches have not run
this circuit yet.
