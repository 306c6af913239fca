# Frozen points at ss_cold: no operating point, then a wrong one

Found in: signoff sim span and loop at ss_cold (schematic, second pass of the core): the frozen
points' operating points failed (gmin and source stepping); the fallback, a 200 us transient from
zero, then ended with OUT at the rail and V0 at 0.20 V, and the hold check read 106 to 290 mV.
The first cut's ss_cold runs failed the same way. Where the fallback itself failed, the loop bench
printed the previous point's figures again.

Cause: the frozen points set ITRIM to 0, so the comparators' mirrors, the kick stages and VEND's
diodes carried no current and had no level of their own. With ITRIM running, a gate held through
1 MOhm near its comparator's knee closes a loop of high gain (the kick switch stops the gate's
sink, which moves the gate through the hold), and an op that starts from the last point's solution
far away does not find it. Holds of 1 kOhm changed nothing; 10 to 100 GOhm from every node
(`option rshunt`) converged at some points only and moved VEND by 0.18 V; more iterations, gmin or
source steps did not help (scratch copies of the span deck at ss_cold).

Fix: `freeze.ctl` keeps ITRIM at its trim and holds each node through 1 MOhm (130 times the ramp
cap's impedance at 3 MHz; the running sink's tens of mV are corrected by `hold.ctl`); `hold.ctl`
walks the holds from the last point to the next in steps of at most 20 mV, and the span bench
passes through the ramp's own states (12.5 % apart) on its way from the start to the end; a point
whose last operating point fails prints no figure (`tests/test_ctl.tcl` case hold-op-failed).
