# Frozen points at ss_cold: no operating point, then a wrong one

Found in: signoff sim span and loop at ss_cold (schematic, second pass of the core): the frozen
points' operating points failed (gmin and source stepping); the fallback, a 200 us transient from
zero, then ended with OUT at the rail and V0 at 0.20 V, and the hold check read 106 to 290 mV.
The first cut's ss_cold runs failed the same way.

Cause: the frozen points set ITRIM to 0, so the comparators' mirrors, the kick stages and VEND's
diodes carried no current: their nodes had no level of their own and the Newton search found
none. Holds of 1 kOhm on the ramp nodes changed nothing (scratch copies of the span deck), so the
ramp nodes were not the cause; the transient fallback starts every node at zero and the channel's
bias loops settled into another state.

Attempts (scratch copies of the span deck at ss_cold, the window's end point): 10 to 100 GOhm from
every node (`option rshunt`) converged at some points and not at others, and moved VEND by
0.18 V; more iterations, gmin or source steps did not converge.

Fix: `benches/lib/freeze.ctl` leaves ITRIM at 10 nA, 1 % of its running value: every bias in the
ramp generator keeps a level, and the operating point converges at the first try with the ramp
nodes held to within 0.01 mV. The sinks' 1 % (0.1 to 0.4 nA) is carried by the holds and
corrected by `hold.ctl`, whose 5 mV rule still judges every point.
