# Trim snippet: a gate that never reached V0 was passed over

Found in: tests/test_ctl.tcl, case trim-out-of-range (three linear ramps of known slope, the
slowest needing more than 1.4 uA): the snippet reported trimok = 1.

Cause: benches/lib/trim.ctl took the latest of the three crossings with V0. When one crossing was
not found within 1.6 windows, its measure failed, the vector did not exist, and the maximum of the
other two set the trim, which fell inside the pin's range. Under signoff the failed measure would
void the run, but the snippet itself did not refuse the trim.

Fix: each crossing starts at -1 (a failed measure keeps that value) and the trim is refused
(trimok = 0, no figure of that window) unless all three crossings were found. The test now
passes; the same test file also found that the hold cases first probed nodes that were subckt
ports (x.vg1 named a separate floating node), so they held trivially: they now probe internal
nodes, and a clamped node shows the hold snippet stopping the run.
